# Kit devices, corners and bins

namespace eval ::danfit::kit {
    # Kit subcircuit, its inner BSIM4 instance, its model stem and the sign
    # of its drain and gate voltages
    variable devices {
        nfet_01v8 {subckt sky130_fd_pr__nfet_01v8 inner msky130_fd_pr__nfet_01v8 model nshort_model sign 1}
        pfet_01v8 {subckt sky130_fd_pr__pfet_01v8 inner msky130_fd_pr__pfet_01v8 model pshort_model sign -1}
    }

    # Process corners of the combined library
    variable corners {tt ss ff sf fs}

    # Gate voltage magnitude that the sweep may reach
    variable vgsMax 1.8

    # Bins read from the kit, by device
    variable bins [dict create]
}

# Folder of the kit in use
proc ::danfit::kit::root {} {
    set pdkRoot /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdkRoot $::env(PDK_ROOT)
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    set path [file join $pdkRoot $pdk]
    if {![file isdirectory $path]} {
        error "no kit at $path (set PDK_ROOT and PDK)"
    }
    return $path
}

# The combined model library that every deck loads
proc ::danfit::kit::library {} {
    set path [file join [root] libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "no model library at $path"
    }
    return $path
}

# Lines of one section of the model library, each .include with its full
# path, to put in a deck in place of .lib. ngspice 45 took 4.1 s to
# resolve a .lib of the combined library and 0.2 s to read the same files
# as includes.
proc ::danfit::kit::section {name {path ""}} {
    if {$path eq ""} {
        set path [library]
    }
    if {![file isfile $path]} {
        error "no model library at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set folder [file dirname [file normalize $path]]

    # Cut out the section
    set lines {}
    set inside 0
    set closed 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> section] && $section eq $name} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl(\s+(\S+))?$} $line -> - section]} {
            if {$section ne "" && $section ne $name} {
                error "section $name of $path ends as $section at line $number"
            }
            set closed 1
            break
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        # Keep parameters, and give every include its full path
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.include\s+"?([^"]+?)"?$} $line -> file]} {
            set file [file join $folder $file]
            if {![file isfile $file]} {
                error "section $name of $path includes $file, which does not exist"
            }
            lappend lines ".include \"$file\""
        } else {
            error "section $name of $path holds \"$line\" at line $number, which is neither .param nor .include"
        }
    }
    if {!$inside} {
        error "the model library $path has no section $name"
    }
    if {!$closed} {
        error "section $name of $path has no .endl"
    }
    if {![llength $lines]} {
        error "section $name of $path is empty"
    }
    return $lines
}

# One field of a device's entry
proc ::danfit::kit::device {name key} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device \"$name\": use [join [dict keys $devices] { or }]"
    }
    return [dict get $devices $name $key]
}

proc ::danfit::kit::checkCorner {corner} {
    variable corners
    if {$corner ni $corners} {
        error "unknown corner \"$corner\": use one of [join $corners {, }]"
    }
}

# Read lmin, lmax, wmin and wmax of every model bin of a device
proc ::danfit::kit::readBins {name} {
    set subckt [device $name subckt]
    set stem [device $name model]
    set path [file join [root] libs.tech combined continuous models_fet.spice]
    if {![file isfile $path]} {
        error "no model file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Cut out the device's subcircuit
    set start [string first ".subckt  $subckt " $text]
    if {$start < 0} {
        set start [string first ".subckt $subckt " $text]
    }
    if {$start < 0} {
        error "no subcircuit $subckt in $path"
    }
    set end [string first ".ends" $text $start]
    set body [string range $text $start $end]

    # Collect the limits of each .model card
    set result {}
    foreach card [lrange [regexp -all -inline -indices {\n\.model\s} $body] 0 end] {
        set from [lindex $card 0]
        set to [string first "\n.model" $body [expr {$from + 1}]]
        if {$to < 0} {
            set to end
        }
        set model [string range $body $from $to]
        if {![regexp "^\\s*\\.model\\s+${stem}\\.(\\d+)\\s" $model -> number]} {
            continue
        }
        set limits [dict create]
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m${key}\\s*=\\s*(\[-+0-9.eE\]+)" $model -> value]} {
                error "bin $stem.$number has no $key in $path"
            }
            dict set limits $key $value
        }
        lappend result $number $limits
    }
    if {![llength $result]} {
        error "no $stem bins in $path"
    }
    return $result
}

# Bins of a device, read once
proc ::danfit::kit::bins {name} {
    variable bins
    if {![dict exists $bins $name]} {
        dict set bins $name [readBins $name]
    }
    return [dict get $bins $name]
}

# Check that W, L and the finger count select a bin. The kit's init makes
# ngspice bin a device on its finger width W/nf, so that is what is judged.
proc ::danfit::kit::checkSize {name w l nf} {
    set finger [expr {double($w) / $nf}]
    set width [expr {$finger * 1e-6}]
    set length [expr {$l * 1e-6}]
    set near {}
    foreach {number limits} [bins $name] {
        dict with limits {}
        set inL [expr {$length >= $lmin * (1 - 1e-9) && $length < $lmax * (1 - 1e-9)}]
        set inW [expr {$width >= $wmin * (1 - 1e-9) && $width < $wmax * (1 - 1e-9)}]
        if {$inL && $inW} {
            return $number
        }
        if {$inL} {
            lappend near [expr {$wmin * 1e6}] [expr {$wmax * 1e6}]
        }
    }
    if {![llength $near]} {
        error "L $l um of $name is off every bin of the kit"
    }
    set low [tcl::mathfunc::min {*}$near]
    set high [tcl::mathfunc::max {*}$near]
    set fingers [expr {$nf == 1 ? "1 finger" : "$nf fingers"}]
    error [format "finger width %g um (W %g um over %s) of %s at L %g um is off the kit's bins (W/nf from %g to %g um at that L)" \
        $finger $w $fingers $name $l $low $high]
}

# Path of the kit's own ngspice init
proc ::danfit::kit::initFile {} {
    return [file join [root] libs.tech ngspice spinit]
}

# Text of the kit's ngspice init. It must set an HSPICE-compatible
# ngbehavior, because only then does ngspice bin on the finger width.
proc ::danfit::kit::init {} {
    set path [initFile]
    if {![file isfile $path]} {
        error "no ngspice init at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*set\s+ngbehavior\s*=\s*\S*hs} $text]} {
        error "the ngspice init at $path sets no ngbehavior with hs, so fingers would be binned on the total width"
    }
    return $text
}

# Poly sheet resistance in ohms per square, from Magic's extraction rules
proc ::danfit::kit::polySheet {} {
    set path [file join [root] libs.tech magic [file tail [root]].tech]
    if {![file isfile $path]} {
        error "no Magic technology file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*resist\s+\(allpolynonres\)/active\s+([0-9.]+)} $text -> milliohms]} {
        error "no poly sheet resistance in $path"
    }
    return [expr {$milliohms / 1000.0}]
}
