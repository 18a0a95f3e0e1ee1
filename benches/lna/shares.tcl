# LNA noise budget

namespace eval benchrun::shares {
    # Block instance and cell of the bench
    variable dutName xdut
    variable cellName lna

    # Bench devices of their own groups
    variable sourceDevice rs
    variable bodyDevice rnf

    # Nets and models that define the block's groups
    variable inputNet gn
    variable outputNet rfout
    variable pGateNet gp
    variable nfetModel sky130_fd_pr__nfet_01v8
    variable pfetModel sky130_fd_pr__pfet_01v8
    variable resistorModel {^sky130_fd_pr__res_xhigh_po(_\w+)?$}
    variable wirePattern {^rw[0-9]+$}

    # Groups that add up to the total, those that must hold a term, and those
    # whose every device in the netlist must have a term
    variable groups {source m1 m2 rf_body rf_heads wires rest}
    variable required {source m1 m2 rf_body rf_heads}
    variable drawn {m1 m2 rf_heads wires}
    variable about [dict create \
        source "the source resistor Rs" \
        m1 "nfet_01v8 with its gate on gn and its drain or source on rfout" \
        m2 "pfet_01v8 with its gate on gp" \
        rf_body "the body copy Rnf of R_f" \
        rf_heads "res_xhigh_po between rfout and gn"]

    # Largest relative gap between the groups and onoise_spectrum squared,
    # beyond what the printed digits allow
    variable tolerance 1e-6

    variable budgetName noise_shares.txt
}

# Join continuation lines
proc benchrun::shares::joinedLines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Kind, nets and model of one element line
proc benchrun::shares::element {fields} {
    set kind [string tolower [string index [lindex $fields 0] 0]]
    set model ""
    switch -- $kind {
        x {
            set end [lsearch -glob [lrange $fields 1 end] *=*]
            set named [expr {$end < 0 ? [lrange $fields 1 end] : [lrange $fields 1 $end]}]
            set model [lindex $named end]
            set nodes [lrange $named 0 end-1]
        }
        m {
            set nodes [lrange $fields 1 4]
            set model [lindex $fields 5]
        }
        default {
            set nodes [lrange $fields 1 2]
        }
    }
    set nets [lmap node $nodes {::benchrun::netOf [string tolower $node]}]
    return [dict create kind $kind nets $nets model [string tolower $model]]
}

# Elements of the block's subcircuit, name to kind, nets and model
proc benchrun::shares::cellDevices {netlist} {
    variable cellName
    set devices [dict create]
    set depth 0
    set inside 0
    foreach line [joinedLines $netlist] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            incr depth
            if {$depth == 1 && [string tolower [lindex $fields 1]] eq $cellName} {
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            incr depth -1
            set inside [expr {$inside && $depth > 0}]
            continue
        }
        if {!$inside || $depth != 1 || $first eq "" || [string index $first 0] in {* . $}} {
            continue
        }
        dict set devices $first [element $fields]
    }
    if {![dict size $devices]} {
        error "the netlist holds no subcircuit $cellName with devices"
    }
    return $devices
}

# Top-level element names of a deck and of the files it includes
proc benchrun::shares::benchDevices {text folder {titled 1}} {
    set names [dict create]
    set lines [joinedLines $text]
    if {$titled} {
        set lines [lrange $lines 1 end]
    }
    set skip ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$skip ne ""} {
            if {$first eq $skip} {
                set skip ""
            }
            continue
        }
        switch -- $first {
            .control {
                set skip .endc
            }
            .subckt {
                set skip .ends
            }
            .include - .inc {
                set path [string trim [lindex $fields 1] {"'}]
                set path [file join $folder $path]
                set included [benchDevices [::benchrun::readText $path] [file dirname $path] 0]
                set names [dict merge $names $included]
            }
            default {
                if {$first ne "" && [string index $first 0] ni {* . $}} {
                    dict set names $first 1
                }
            }
        }
    }
    return $names
}

# Group of one element of the block
proc benchrun::shares::cellGroup {name device} {
    variable inputNet
    variable outputNet
    variable pGateNet
    variable nfetModel
    variable pfetModel
    variable resistorModel
    variable wirePattern

    set kind [dict get $device kind]
    set model [dict get $device model]
    lassign [dict get $device nets] first gate third
    if {$kind eq "x"} {
        if {$model eq $nfetModel && $gate eq $inputNet && $outputNet in [list $first $third]} {
            return m1
        }
        if {$model eq $pfetModel && $gate eq $pGateNet} {
            return m2
        }
        if {[regexp $resistorModel $model]
                && [lsort [list $first $gate]] eq [lsort [list $inputNet $outputNet]]} {
            return rf_heads
        }
    }
    if {$kind eq "r" && [regexp $wirePattern $name]} {
        return wires
    }
    return rest
}

# Half a unit in the last printed digit of a value
proc benchrun::shares::halfDigit {text} {
    if {![regexp {^[-+]?[0-9]*(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $text -> fraction exponent]} {
        error "garbled noise value \"$text\""
    }
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    return [expr {0.5 * 10.0 ** ($exponent - [string length $fraction])}]
}

# Largest error of a squared value from its printed digits. Take a zero as
# exact, because ngspice prints every other value with a leading non-zero digit.
proc benchrun::shares::squareError {text} {
    if {$text == 0} {
        return 0.0
    }
    set half [halfDigit $text]
    return [expr {2 * abs(double($text)) * $half + $half * $half}]
}

# Device total and part that a term name may be, such as .id or _thermal
proc benchrun::shares::partOf {name} {
    foreach part {_thermal _1overf} {
        if {[string match *$part $name]} {
            return [list [string range $name 0 end-[string length $part]] [string range $part 1 end]]
        }
    }
    set dot [string last . $name]
    set part [string range $name $dot+1 end]
    if {$dot > 0 && [string is alnum -strict $part]} {
        return [list [string range $name 0 $dot-1] $part]
    }
    return {}
}

# Group and device of one device total, from its name
proc benchrun::shares::place {term devices benchNames} {
    variable dutName
    variable sourceDevice
    variable bodyDevice

    if {![regexp {^onoise[._](.+)$} $term -> flat]} {
        error "cannot place the noise term $term"
    }

    # Drop the device letter that ngspice puts in front of a subcircuit path
    set path [split $flat .]
    if {[llength $path] > 1 && [string length [lindex $path 0]] == 1} {
        set path [lrange $path 1 end]
    }

    # Take the block's devices from the netlist, the others from the bench
    if {[llength $path] > 1 && [lindex $path 0] eq $dutName} {
        set name [lindex $path 1]
        if {![dict exists $devices $name]} {
            error "noise term $term names $name, which the netlist does not hold"
        }
        return [list [cellGroup $name [dict get $devices $name]] $name]
    }
    set name [lindex $path 0]
    if {![dict exists $benchNames $name]} {
        error "noise term $term names $name, which the bench does not hold"
    }
    if {$name eq $sourceDevice} {
        return [list source ""]
    }
    if {$name eq $bodyDevice} {
        return [list rf_body ""]
    }
    return [list rest ""]
}

# Output noise power by group, with the terms of each
proc benchrun::shares::budget {terms devices benchNames} {
    variable groups
    variable required
    variable drawn
    variable about
    variable tolerance

    set total [expr {double([dict get $terms onoise_spectrum]) ** 2}]
    if {$total <= 0} {
        error "onoise_spectrum is zero"
    }

    # Split the device totals from their parts
    set spectra {frequency inoise_spectrum onoise_spectrum}
    set parts [dict create]
    set totals {}
    dict for {name value} $terms {
        if {$name in $spectra} {
            continue
        }
        lassign [partOf $name] parent part
        if {$parent ne "" && [dict exists $terms $parent] && $parent ni $spectra} {
            dict set parts $parent $part $value
            continue
        }
        lappend totals $name
    }

    # Place every device total in exactly one group
    foreach group [concat $groups m1_flicker] {
        set power($group) 0.0
        set members($group) {}
    }
    set found [dict create]
    set rounding [squareError [dict get $terms onoise_spectrum]]
    foreach name $totals {
        lassign [place $name $devices $benchNames] group device
        if {$device ne ""} {
            dict set found $device 1
        }
        set value [dict get $terms $name]
        set power($group) [expr {$power($group) + double($value) ** 2}]
        set rounding [expr {$rounding + [squareError $value]}]
        lappend members($group) $name

        # Take M1's 1/f part for its own figure
        if {$group eq "m1"} {
            if {![dict exists $parts $name 1overf]} {
                error "M1 term $name has no 1/f part"
            }
            set flicker [dict get $parts $name 1overf]
            set power(m1_flicker) [expr {$power(m1_flicker) + double($flicker) ** 2}]
            lappend members(m1_flicker) $name.1overf
        }
    }

    # Every drawn device of a named group must have its own term
    dict for {name device} $devices {
        set group [cellGroup $name $device]
        if {$group in $drawn && ![dict exists $found $name]} {
            error "$group device $name of the netlist has no noise term"
        }
    }

    foreach group $required {
        if {![llength $members($group)]} {
            error "no noise term falls in $group ([dict get $about $group])"
        }
    }

    # Check the groups against the total
    set sum 0.0
    foreach group $groups {
        set sum [expr {$sum + $power($group)}]
    }
    set gap [expr {abs($sum - $total) / $total}]
    set allowed [expr {$tolerance + $rounding / $total}]
    if {$gap > $allowed} {
        error [format "the groups add up to %.9g V^2/Hz and onoise_spectrum squared is %.9g,\
            %.3g apart (at most %.3g, %g and the printed digits)" \
            $sum $total $gap $allowed $tolerance]
    }
    set result [dict create]
    foreach group [concat $groups m1_flicker] {
        dict set result $group [dict create power $power($group) terms $members($group)]
    }
    return [dict create total $total gap $gap allowed $allowed groups $result]
}

# Share figures of the noise budget, written to the run folder and shown
proc benchrun::shares::figures {termsPath netlist bench benchFolder folder} {
    variable groups
    variable budgetName

    set terms [::benchrun::noiseTerms [::benchrun::readText $termsPath]]
    set result [budget $terms [cellDevices $netlist] [benchDevices $bench $benchFolder]]
    set total [dict get $result total]

    # Write the shares and term counts and show them
    set order [linsert $groups 2 m1_flicker]
    set lines [list "group share terms"]
    set values {}
    ::benchrun::say [format "noise budget, share of the output noise power\
        (groups within %.2g of the total, at most %.2g):" \
        [dict get $result gap] [dict get $result allowed]]
    foreach group $order {
        set power [dict get $result groups $group power]
        set count [llength [dict get $result groups $group terms]]
        set share [format %.6g [expr {$power / $total}]]
        lappend lines [format "%-10s %s %d" $group $share $count]
        ::benchrun::say [format "  %-10s %7.3f%% from %d %s" $group [expr {100 * $share}] \
            $count [expr {$count == 1 ? "term" : "terms"}]]
        lappend values share_$group $share
    }
    ::benchrun::writeText [file join $folder $budgetName] "[join $lines \n]\n"
    return $values
}
