# Sizing of the LNA block

namespace eval ::danfit::size {
    variable root [file dirname [file dirname $::danfit::library]]

    variable defaults {
        sizes cells/lna/sizes.spice netlist cells/lna/lna.spice
        limits signoff/lna.limits.toml corners {} vdd {1.62 1.8 1.98}
        m1-fingers {96 108 120 132 144 156 168 180} m2-fingers {112}
        rf-l {0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30} check {} out build/danfit/size
        jobs {} gate drawn write {} signoff {} grid {}
        allow-nf 0.45 allow-s11 4.3 allow-gain 1.3 spread 1.0694
    }

    # The defaults of the layout allowances are what the RC netlist of the
    # committed sizes added to the drawn-gate prediction in the sign-off of
    # the CI run on a clean clone of 378b070: at most 0.42 dB of NF and 1.28
    # dB of gain over the 27 points, and 4.21 dB of S11 at ff_cold and 1.62 V,
    # where S11 is worst on both. The spread is that run's largest mismatch
    # sample of the current over its corner's nominal, 3.036 over 2.839 mA
    # at tt_cold.

    # Frequencies of the ac bench and the spot frequency of gain and NF
    variable band {860e6 870e6 880e6 890e6 900e6 910e6 920e6 930e6 940e6 950e6 960e6}
    variable f0 915e6

    # Load, source and the supply of the current row
    variable cload 0.2e-12
    variable rsource 50.0
    variable iddSupply 1.8


    # MBp finger counts whose mirror centre layout/lna draws
    variable drawnMirror {4}

    # Rows of the specification that the search holds, with their bound
    variable rows {s11 max gain min nf max idd max}

    # Nets of every copy's operating point, as the benches' guard names them
    variable nets {gn gp vddv vcas dp db}
}

# Print a progress line
proc ::danfit::size::say {message} {
    puts stderr "danfit: size-lna: $message"
    flush stderr
}

# A path from the project's root where it is relative
proc ::danfit::size::path {name} {
    variable root
    if {[file pathtype $name] eq "absolute"} {
        return $name
    }
    return [file join $root $name]
}

proc ::danfit::size::readText {name} {
    benchProcs
    return [::benchrun::readText [path $name]]
}

# Lines of a file that are neither blank nor comments, each with its number
proc ::danfit::size::contentLines {name comment} {
    set result {}
    set number 0
    foreach line [split [readText $name] \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne $comment} {
            lappend result $number $line
        }
    }
    return $result
}

proc ::danfit::size::writeText {name text} {
    file mkdir [file dirname $name]
    set channel [open $name.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $name.partial $name
}

# Parameters of a sizes file, name to value, in the order of the file.
# Every line is a comment, blank, or .param with name = value pairs.
proc ::danfit::size::readSizes {name} {
    set values [dict create]
    foreach {number line} [contentLines $name *] {
        set pairs [regsub -all {\s*=\s*} [string range $line 6 end] =]
        if {![string match -nocase ".param *" $line] || ![llength $pairs]} {
            error "garbled line $number of $name: \"$line\""
        }
        foreach pair $pairs {
            if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $pair -> key value]
                    || ![string is double -strict $value]} {
                error "garbled line $number of $name: \"$line\""
            }
            if {[dict exists $values $key]} {
                error "line $number of $name sets $key twice"
            }
            dict set values $key $value
        }
    }
    foreach key {m1_w m1_l m1_nf m2_w m2_l m2_nf mbp_w mbp_nf mc2_w mc2_nf mc_l
            rf_w rf_l rb_w rb_l cmim_w cmim_l mh_w mh_l mh_nf cdd_w cdd_l cdd_nf} {
        if {![dict exists $values $key]} {
            error "$name sets no $key"
        }
    }
    return $values
}

# A sizes file with new values put in place, and a first line that names
# the command that wrote it
proc ::danfit::size::sizesText {name changes command} {
    set lines [list "* Written by danfit size-lna: $command"]
    foreach line [split [string trimright [readText $name] \n] \n] {
        if {[string match "\\* Written by danfit size-lna*" $line]} {
            continue
        }
        dict for {key value} $changes {
            regsub "(\\y$key\\s*=\\s*)\\S+" $line "\\1$value" line
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# Blocks of a TOML file whose header is [[kind]], each a dict of its keys.
# Only strings and numbers are read; other values are kept as text.
proc ::danfit::size::tomlBlocks {name kind} {
    set blocks {}
    set current {}
    set inside 0
    foreach {number line} [contentLines $name #] {
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> header]} {
            if {$inside} {
                lappend blocks $current
            }
            set inside [expr {$header eq $kind}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "garbled line $number of $name: \"$line\""
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend blocks $current
    }
    return $blocks
}

# Corners of the limits file, name to process and temperature
proc ::danfit::size::readCorners {name} {
    set corners [dict create]
    foreach block [tomlBlocks $name corner] {
        foreach key {name process temp} {
            if {![dict exists $block $key]} {
                error "a corner of $name has no $key"
            }
        }
        if {![string is double -strict [dict get $block temp]]} {
            error "corner [dict get $block name] of $name has a garbled temp"
        }
        dict set corners [dict get $block name] [dict create \
            process [dict get $block process] temp [dict get $block temp]]
    }
    if {![dict size $corners]} {
        error "no corner in $name"
    }
    return $corners
}

# Bounds of the rows that the search holds, row to bound and limit
proc ::danfit::size::readRows {name} {
    variable rows
    set found [dict create]
    foreach block [tomlBlocks $name spec] {
        if {[dict exists $block name] && [dict exists $rows [dict get $block name]]} {
            set row [dict get $block name]
            set bound [dict get $rows $row]
            if {![dict exists $block $bound] || ![string is double -strict [dict get $block $bound]]} {
                error "row $row of $name has no $bound"
            }
            dict set found $row [list $bound [dict get $block $bound]]
        }
    }
    dict for {row bound} $rows {
        if {![dict exists $found $row]} {
            error "no row $row in $name"
        }
    }
    return $found
}

# A list of finger counts, whole numbers of at least 1
proc ::danfit::size::counts {option text} {
    if {![string is list $text] || ![llength $text]} {
        error "-$option \"$text\" gives no value"
    }
    foreach value $text {
        if {![string is integer -strict $value] || $value < 1} {
            error "-$option \"$value\" is not a whole number of fingers"
        }
    }
    return [lsort -integer -unique $text]
}

# A list of R_f lengths in um, each longer than the heads
proc ::danfit::size::lengths {option text} {
    if {![string is list $text] || ![llength $text]} {
        error "-$option \"$text\" gives no value"
    }
    set result {}
    foreach value $text {
        set value [::danfit::extract::number $value -$option]
        if {$value <= 0.0592} {
            error "-$option $value leaves R_f no body"
        }
        lappend result [format %.4g $value]
    }
    return [lsort -real -unique $result]
}

# Check and complete the settings of one sizing run
proc ::danfit::size::settings {options} {
    variable defaults
    set settings [::danfit::extract::merged $defaults $options]
    dict with settings {}

    set base [readSizes [expr {$check ne "" ? $check : $sizes}]]
    dict set settings base $base
    dict set settings baseFile [path [expr {$check ne "" ? $check : $sizes}]]
    set all [readCorners $limits]
    dict set settings rows [readRows $limits]
    if {$corners eq ""} {
        set corners [dict keys $all]
    }
    set chosen [dict create]
    foreach corner $corners {
        if {![dict exists $all $corner]} {
            error "unknown corner \"$corner\": use one of [join [dict keys $all] {, }]"
        }
        dict set chosen $corner [dict get $all $corner]
    }
    dict set settings corners $chosen
    dict set settings units [mimUnits $netlist]
    set supplies {}
    foreach value $vdd {
        set value [::danfit::extract::number $value -vdd]
        if {$value < 1.0 || $value > 2.0} {
            error "-vdd $value is outside 1 to 2 V"
        }
        lappend supplies [format %g $value]
    }
    if {![llength $supplies]} {
        error "-vdd gives no supply"
    }
    dict set settings vdd [lsort -real -unique $supplies]
    foreach key {allow-nf allow-s11 allow-gain spread} {
        set value [dict get $settings $key]
        if {![string is double -strict $value] || $value < 0} {
            error "-$key \"$value\" is not a number of at least 0"
        }
    }
    if {[dict get $settings spread] < 1} {
        error "-spread [dict get $settings spread] is below 1"
    }
    if {$gate ni {drawn none}} {
        error "-gate \"$gate\" is not drawn or none"
    }
    if {$grid eq ""} {
        set grid [expr {$check eq "" ? 5 : 3}]
        dict set settings grid $grid
    }
    if {![string is integer -strict $grid] || $grid < 3} {
        error "-grid \"$grid\" is not a whole number of at least 3"
    }
    dict set settings jobs [expr {$jobs eq "" ? [::danfit::corners::cores] : [::danfit::corners::jobCount $jobs]}]
    if {$signoff ne ""} {
        dict set settings signoffValues [readValues $signoff]
    }

    # The search range, or the one point of a checked file
    variable iddSupply
    if {$check eq "" && [format %g $iddSupply] ni [dict get $settings vdd]} {
        error "-vdd must hold $iddSupply V, where the search holds the current row"
    }
    if {$check ne ""} {
        foreach key {m1-fingers m2-fingers rf-l} {
            if {[dict exists $options $key]} {
                error "-$key is a search range, which -check does not take"
            }
        }
        set m1 [list [expr {int([dict get $base m1_nf])}]]
        set m2 [list [expr {int([dict get $base m2_nf])}]]
        set rf [list [format %.4g [dict get $base rf_l]]]
    } else {
        set m1 [counts m1-fingers ${m1-fingers}]
        set m2 [counts m2-fingers ${m2-fingers}]
        drawable M1 $m1
        drawable M2 $m2
        foreach n2 $m2 {
            drawnMirror $n2 [mirrorFingers $base $n2]
        }
        set rf [lengths rf-l ${rf-l}]
    }
    dict set settings m1 $m1
    dict set settings m2 $m2
    dict set settings rf $rf
    return $settings
}

# Load the benches' tempco rewrite and guard, which every deck here shares
proc ::danfit::size::benchProcs {} {
    variable root
    if {[info commands ::benchrun::correctLengths] eq ""} {
        uplevel #0 [list source [file join $root benches lna run.tcl]]
    }
}

# Finger widths of M1, M2 and MC2 in the base sizes
proc ::danfit::size::fingers {base} {
    return [dict create \
        m1 [expr {double([dict get $base m1_w]) / [dict get $base m1_nf]}] \
        m2 [expr {double([dict get $base m2_w]) / [dict get $base m2_nf]}] \
        mc2 [expr {double([dict get $base mc2_w]) / [dict get $base mc2_nf]}]]
}

# Sizes of one candidate of n1 fingers of M1 and n2 of M2 and MC2. MBp and
# MCb keep the base's ratio to M2 and MC2, so the mirror draws n2 / n_bp
# times the bias input.
proc ::danfit::size::candidateSizes {base n1 n2} {
    set widths [fingers $base]
    set mirror [mirrorFingers $base $n2]
    set ratio [expr {double([dict get $base mbp_w]) / [dict get $base mbp_nf]}]
    set cascode [expr {double([dict get $base mcb_w]) / [dict get $base mcb_nf]}]
    return [dict create \
        m1_nf $n1 m1_w [format %.6g [expr {$n1 * [dict get $widths m1]}]] \
        m2_nf $n2 m2_w [format %.6g [expr {$n2 * [dict get $widths m2]}]] \
        mc2_nf $n2 mc2_w [format %.6g [expr {$n2 * [dict get $widths mc2]}]] \
        mbp_nf $mirror mbp_w [format %.6g [expr {$mirror * $ratio}]] \
        mcb_nf $mirror mcb_w [format %.6g [expr {$mirror * $cascode}]]]
}

# Fail on an odd finger count, which the layout's rows cannot centre
proc ::danfit::size::drawable {device counts} {
    foreach count $counts {
        if {$count % 2} {
            error "$device of $count fingers: the layout draws M1, M2, MBp, MC2 and MCb in even finger counts"
        }
    }
}

# Fail on a mirror centre that the layout does not draw
proc ::danfit::size::drawnMirror {n2 count} {
    variable drawnMirror
    drawable MBp [list $count]
    if {$count ni $drawnMirror} {
        error "M2 of $n2 fingers needs MBp of $count fingers, and the layout draws MBp in [join $drawnMirror { or }] only"
    }
}

# Fingers of MBp for n2 fingers of M2 at the base's mirror ratio, which
# must come out whole
proc ::danfit::size::mirrorFingers {base n2} {
    set exact [expr {double($n2) * [dict get $base mbp_nf] / [dict get $base m2_nf]}]
    set whole [expr {round($exact)}]
    if {$whole < 1 || abs($exact - $whole) > 1e-9} {
        error [format "M2 of %d fingers leaves MBp %.4g fingers at the mirror ratio of %d to %d" \
            $n2 $exact [expr {int([dict get $base m2_nf])}] [expr {int([dict get $base mbp_nf])}]]
    }
    return $whole
}

# The block's subcircuit from the netlist
proc ::danfit::size::blockText {netlist} {
    set text [readText $netlist]
    if {![regexp -line {^\.subckt lna (.*)$} $text -> ports]
            || [string first ".ends lna" $text] < 0} {
        error "no subcircuit lna in $netlist"
    }
    if {$ports ne "vdd vss rfin rfout en fc ibias"} {
        error "lna in $netlist has ports \"$ports\", not vdd vss rfin rfout en fc ibias"
    }
    set start [string first ".subckt lna " $text]
    set end [expr {[string first ".ends lna" $text] + [string length ".ends lna"]}]
    return [string range $text $start $end-1]
}

# One copy of the block with its own sizes, supply and the benches' bias
# sink, whose element and node names take the copy's number up to the
# first word that is neither a name nor ground
proc ::danfit::size::copyLines {block k sizes} {
    variable root
    set params [join [lmap {key value} $sizes {string cat $key = $value}]]
    set text [string map [list ".subckt lna " ".subckt lna_$k " ".ends lna" ".ends lna_$k"] $block]
    set text [regsub -line {^(\.subckt lna_\S+ .*)$} $text "\\1\n.param $params"]
    set sink {}
    foreach {number line} [contentLines [file join $root benches lna sink.spice] *] {
        set named {}
        set done 0
        foreach word [regexp -all -inline {\S+} $line] {
            if {!$done && [regexp {^[A-Za-z]\w*$} $word] && ![string match sky130_* $word]} {
                set word ${word}_$k
            } elseif {$word ne "0"} {
                set done 1
            }
            lappend named $word
        }
        lappend sink [join $named]
    }
    return [list "" "* Copy $k" $text \
        "Vdd_$k vdd_$k 0 {vdd}" {*}$sink \
        "Rs_$k rfin_$k 0 50" \
        "Cload_$k rfout_$k 0 0.2p" \
        "Xdut_$k vdd_$k 0 rfin_$k rfout_$k vdd_$k 0 ibias_$k lna_$k"]
}

# What each copy prints at its operating point
proc ::danfit::size::copyPrints {k} {
    variable nets
    set names [lmap net $nets {string cat "v(xdut_$k.$net)"}]
    lappend names v(rfout_$k) v(ibias_$k) i(vdd_$k) i(vpin_$k) \
        @m.xdut_$k.xm1.msky130_fd_pr__nfet_01v8\[id\]
    return $names
}

# The passive parts, each driven by its own ac source: the MIM unit, R_f at
# every length driven from either end, R_B from gp, and the switched supply
# through the header and C_dd, drawing copy 0's supply current
proc ::danfit::size::passiveLines {lengths} {
    lappend lines "" "* MIM unit" \
        "Vmim mim 0 dc 0 ac 1" \
        "XCmim mim 0 sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}"
    set j 0
    foreach length $lengths {
        lappend lines "" "* R_f at l $length, driven from gn and from rfout" \
            "XRfa_$j rfa1_$j rfa2_$j 0 sky130_fd_pr__res_xhigh_po w={rf_w} l=$length" \
            "Vrfa1_$j rfa1_$j 0 dc 0.75 ac 1" \
            "Vrfa2_$j rfa2_$j 0 dc 0.75 ac 0" \
            "XRfb_$j rfb1_$j rfb2_$j 0 sky130_fd_pr__res_xhigh_po w={rf_w} l=$length" \
            "Vrfb1_$j rfb1_$j 0 dc 0.75 ac 0" \
            "Vrfb2_$j rfb2_$j 0 dc 0.75 ac 1"
        incr j
    }
    lappend lines "" "* gp: R_B, its pull-down and S_fc open, their far ends at ac ground" \
        "Vgp gpz 0 dc 0.8 ac 1" \
        "Vgpf gpf 0 dc 0.8 ac 0" \
        "XRbg gpz gpf 0 sky130_fd_pr__res_xhigh_po w={rb_w} l={rb_l}" \
        "XPDgpz gpz 0 0 0 sky130_fd_pr__nfet_01v8 w={pd_w} l={pd_l}" \
        "XSnz gpz 0 gpf 0 sky130_fd_pr__nfet_01v8 w={sfcn_w} l={sfc_l}" \
        "XSpz gpz vddz gpf vddz sky130_fd_pr__pfet_01v8 w={sfcp_w} l={sfc_l}" \
        "" "* Pull-downs of gn and rfout, off" \
        "Vgnz gnz 0 dc 0.75 ac 1" \
        "XPDgnz gnz 0 0 0 sky130_fd_pr__nfet_01v8 w={pd_w} l={pd_l}" \
        "Voutz outz 0 dc 0.75 ac 1" \
        "XPDoutz outz 0 0 0 sky130_fd_pr__nfet_01v8 w={pd_w} l={pd_l}" \
        "" "* Switched supply: header on, C_dd, the supply current of copy 0" \
        "Vddz vddz 0 {vdd}" \
        "XMHz vz 0 vddz vddz sky130_fd_pr__pfet_01v8 w={mh_w} l={mh_l} nf={mh_nf}" \
        "XCddz 0 vz 0 0 sky130_fd_pr__nfet_01v8 w={cdd_w} l={cdd_l} nf={cdd_nf}" \
        "Fz vz 0 Vdd_0 -1" \
        "Iz 0 vz dc 0 ac 1"
    return $lines
}

# Vectors that the ac runs write for the passive parts
proc ::danfit::size::passiveVectors {lengths} {
    set names [list i(vmim)]
    for {set j 0} {$j < [llength $lengths]} {incr j} {
        lappend names i(vrfa1_$j) i(vrfa2_$j) i(vrfb1_$j) i(vrfb2_$j)
    }
    lappend names i(vgp) i(vgnz) i(voutz) v(vz)
    return $names
}

# The deck of one corner and supply: every candidate's operating point, then
# the passive parts over the band and at f0. Every res_xhigh_po gets the body
# tempco that the benches give it.
proc ::danfit::size::pointDeck {settings point pairs} {
    variable band
    variable f0
    variable root
    benchProcs
    set base [dict get $settings base]
    set block [blockText [dict get $settings netlist]]
    lassign $point corner vdd
    set process [dict get $settings corners $corner process]
    set temp [dict get $settings corners $corner temp]

    set lines [list \
        "danfit size-lna: operating points and passive parts at $corner, $temp C, vdd $vdd V" \
        {*}[::danfit::kit::section $process] \
        ".temp $temp" \
        ".param vdd=$vdd" \
        ".include sizes.spice" \
        ".include \"[file join $root benches lna options.spice]\""]
    set prints {}
    set k 0
    foreach pair $pairs {
        lassign $pair n1 n2
        lappend lines {*}[copyLines $block $k [candidateSizes $base $n1 $n2]]
        lappend prints {*}[copyPrints $k]
        incr k
    }
    lappend lines {*}[passiveLines [dict get $settings rf]]
    lassign [::benchrun::correctLengths [join $lines \n] [::benchrun::bodyScale $temp]] netlist

    set vectors [join [passiveVectors [dict get $settings rf]]]
    set count [llength $band]
    return [join [list $netlist "" ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "op" \
        "print [join $prints] > op.txt" \
        "ac lin $count [lindex $band 0] [lindex $band end]" \
        "wrdata band.txt $vectors" \
        "ac lin 1 $f0 $f0" \
        "wrdata spot.txt $vectors" \
        "echo \"size_done = 1\"" \
        ".endc" ".end" ""] \n]
}

# Columns of a file that wrdata wrote with a single scale and vector names,
# as a dict of frequency to vector to complex value
proc ::danfit::size::readWritten {name} {
    set lines [split [string trim [readText $name]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "frequency" || [llength $header] % 2 != 1} {
        error "garbled header in $name"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]
                || 0 in [lmap field $fields {string is double -strict $field}]} {
            error "garbled line in $name: \"[string range $line 0 60]\""
        }
        set freq [format %.6g [lindex $fields 0]]
        for {set i 1} {$i < [llength $header]} {incr i 2} {
            if {[lindex $header $i] ne [lindex $header $i+1]} {
                error "$name holds [lindex $header $i] without its imaginary part"
            }
            dict set result $freq [lindex $header $i] \
                [list [expr {double([lindex $fields $i])}] [expr {double([lindex $fields $i+1])}]]
        }
    }
    if {![dict size $result]} {
        error "no frequency in $name"
    }
    return $result
}

# Operating point of every copy, each checked as the benches check theirs
proc ::danfit::size::readCopies {folder pairs vdd} {
    variable nets
    benchProcs
    set values [::benchrun::printedValues [readText [file join $folder op.txt]] "operating point"]
    set copies {}
    set k 0
    foreach pair $pairs {
        set guarded [dict create]
        set copy [dict create n1 [lindex $pair 0] n2 [lindex $pair 1]]
        foreach net $nets {
            set name "v(xdut_$k.$net)"
            if {![dict exists $values $name]} {
                error "copy $k in $folder printed no $name"
            }
            dict set guarded "v(xdut.$net)" [dict get $values $name]
            dict set copy $net [dict get $values $name]
        }
        foreach {key name guard} [list rfout "v(rfout_$k)" v(rfout) ibias "v(ibias_$k)" v(ibias) \
                supply "i(vdd_$k)" i(vdd) pin "i(vpin_$k)" {} \
                id "@m.xdut_$k.xm1.msky130_fd_pr__nfet_01v8\[id\]" {}] {
            if {![dict exists $values $name]} {
                error "copy $k in $folder printed no $name"
            }
            dict set copy $key [dict get $values $name]
            if {$guard ne ""} {
                dict set guarded $guard [dict get $values $name]
            }
        }
        if {[catch {::benchrun::guard::check $guarded $vdd on} message]} {
            error "copy $k (M1 [lindex $pair 0], M2 [lindex $pair 1] fingers) in $folder: $message"
        }
        dict set copy idd [expr {-[dict get $copy supply]}]
        lappend copies $copy
        incr k
    }
    return $copies
}

# Passive parts of a point at every frequency: the MIM unit's admittance,
# R_f's Y matrix at each length, the admittances at gp, gn and rfout, and
# the switched supply's impedance
proc ::danfit::size::readPassives {folder lengths} {
    set written [dict merge [readWritten [file join $folder band.txt]] \
        [readWritten [file join $folder spot.txt]]]
    set result [dict create]
    dict for {freq vectors} $written {
        set into [dict map {name value} $vectors {::danfit::complex::scale $value -1}]
        set rf [dict create]
        set j 0
        foreach length $lengths {
            dict set rf $length [list [dict get $into i(vrfa1_$j)] [dict get $into i(vrfb1_$j)] \
                [dict get $into i(vrfa2_$j)] [dict get $into i(vrfb2_$j)]]
            incr j
        }
        dict set result $freq [dict create mim [dict get $into i(vmim)] rf $rf \
            gp [dict get $into i(vgp)] gn [dict get $into i(vgnz)] \
            out [dict get $into i(voutz)] zdd [dict get $vectors v(vz)]]
    }
    return $result
}

# Counts of MIM units of C_in and C_p in the block's netlist
proc ::danfit::size::mimUnits {netlist} {
    set counts [dict create cin 0 cp 0]
    foreach line [split [blockText $netlist] \n] {
        if {[regexp -nocase {^\s*XCin\S*\s.*sky130_fd_pr__cap_mim_m3_1} $line]} {
            dict incr counts cin
        } elseif {[regexp -nocase {^\s*XCp\S*\s.*sky130_fd_pr__cap_mim_m3_1} $line]} {
            dict incr counts cp
        }
    }
    dict for {name count} $counts {
        if {!$count} {
            error "no MIM unit of [string map {cin C_in cp C_p} $name] in $netlist"
        }
    }
    return $counts
}

# Points of the run, each a corner and a supply
proc ::danfit::size::points {settings} {
    set points {}
    foreach corner [dict keys [dict get $settings corners]] {
        foreach vdd [dict get $settings vdd] {
            lappend points [list $corner $vdd]
        }
    }
    return $points
}

# Folder name of a point
proc ::danfit::size::pointName {point} {
    lassign $point corner vdd
    return [format "%s_vdd_%s" $corner $vdd]
}

# Pairs of M1 and M2 finger counts whose operating points are needed
proc ::danfit::size::pairs {settings} {
    set pairs {}
    foreach n1 [dict get $settings m1] {
        foreach n2 [dict get $settings m2] {
            lappend pairs [list $n1 $n2]
        }
    }
    return $pairs
}

# Run command lines through the pool of corners, failing with every run
# that failed named
proc ::danfit::size::pooled {commands labels jobs what} {
    set result [::danfit::corners::pool $commands $labels $jobs]
    ::danfit::corners::failed $what $labels [dict get $result outcomes]
}

# Simulate the operating points and passive parts at every point
proc ::danfit::size::simulatePoints {settings} {
    set out [dict get $settings out]
    set pairs [pairs $settings]
    set commands {}
    set labels {}
    foreach point [points $settings] {
        set folder [file normalize [file join $out points [pointName $point]]]
        file delete -force $folder
        file mkdir $folder
        writeText [file join $folder sizes.spice] [readText [dict get $settings baseFile]]
        writeText [file join $folder run.sp] [pointDeck $settings $point $pairs]
        lappend commands [::danfit::session::commandLine $folder run.sp ngspice.log ngspice.err]
        lappend labels [pointName $point]
    }
    say "operating points of [llength $pairs] size pairs and the passive parts at [llength $labels] points"
    pooled $commands $labels [dict get $settings jobs] "point"

    # Read every point, checking that ngspice reached the end of the deck
    set result [dict create]
    foreach point [points $settings] {
        set folder [file join $out points [pointName $point]]
        set log [readText [file join $folder ngspice.log]]
        if {![regexp -line {^size_done = 1$} $log]} {
            error "ngspice stopped before the end of the deck in $folder"
        }
        dict set result $point [dict create \
            copies [readCopies $folder $pairs [lindex $point 1]] \
            passives [readPassives $folder [dict get $settings rf]]]
    }
    return $result
}

# The copy of a pair at a point
proc ::danfit::size::copyOf {simulated point n1 n2} {
    foreach copy [dict get $simulated $point copies] {
        if {[dict get $copy n1] == $n1 && [dict get $copy n2] == $n2} {
            return $copy
        }
    }
    error "no operating point of M1 $n1 and M2 $n2 fingers at [pointName $point]"
}

# The copy nearest the base sizes, whose bias the M2 branch is extracted at
proc ::danfit::size::baseCopy {settings simulated point} {
    set base [dict get $settings base]
    set best {}
    foreach copy [dict get $simulated $point copies] {
        set distance [expr {abs([dict get $copy n1] - [dict get $base m1_nf])
            + abs([dict get $copy n2] - [dict get $base m2_nf])}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $copy]
        }
    }
    return [lindex $best 1]
}

# Current density of M1 in a copy, A per um of width
proc ::danfit::size::density {settings copy} {
    set finger [dict get [fingers [dict get $settings base]] m1]
    return [expr {[dict get $copy id] / ([dict get $copy n1] * $finger)}]
}

# Grid of M1 current densities of one corner over its copies at every
# supply, with the V_DS of each from a line through the copies' V_GS
proc ::danfit::size::m1Grid {settings simulated corner} {
    set densities {}
    set voltages {}
    foreach vdd [dict get $settings vdd] {
        foreach copy [dict get $simulated [list $corner $vdd] copies] {
            lappend densities [density $settings $copy]
            lappend voltages [dict get $copy gn]
        }
    }
    set low [tcl::mathfunc::min {*}$densities]
    set high [tcl::mathfunc::max {*}$densities]
    set count [dict get $settings grid]
    if {$high / $low < 1.01} {
        set grid [list [expr {sqrt($low * $high)}]]
    } else {
        set low [expr {$low / 1.005}]
        set high [expr {$high * 1.005}]
        set grid {}
        for {set i 0} {$i < $count} {incr i} {
            lappend grid [expr {$low * ($high / $low) ** (double($i) / ($count - 1))}]
        }
    }

    # Fit V_GS = a + b ln J, or take the mean where J hardly moves
    set n [llength $densities]
    set xs [lmap j $densities {expr {log($j)}}]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$voltages] / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $voltages {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set slope [expr {$sxx > 1e-8 ? $sxy / $sxx : 0.0}]
    return [lmap j $grid {
        list $j [expr {$my + $slope * (log($j) - $mx)}]
    }]
}

# Subcircuit of M2 and its cascode MC2. The cascode gate is held at its
# operating point below the switched supply through a 1 H choke and is
# grounded at 915 MHz by C_c, which returns to the switched supply here.
proc ::danfit::size::m2Subcircuit {settings fingersCount offset} {
    set base [dict get $settings base]
    set widths [fingers $base]
    return [join [list "* M2 and MC2 for danfit size-lna, ports gate, drain and switched supply" \
        ".subckt m2branch g d s" \
        [format "XM2 dp g s s sky130_fd_pr__pfet_01v8 w=%.6g l=%s nf=%d" \
            [expr {$fingersCount * [dict get $widths m2]}] [dict get $base m2_l] $fingersCount] \
        [format "XMC2 d gc dp s sky130_fd_pr__pfet_01v8 w=%.6g l=%s nf=%d" \
            [expr {$fingersCount * [dict get $widths mc2]}] [dict get $base mc_l] $fingersCount] \
        [format "Vcas gcdc s %.6f" $offset] \
        "Lcas gcdc gc 1" \
        [format "XCc gc s sky130_fd_pr__cap_mim_m3_2 w=%s l=%s" [dict get $base cmim_w] [dict get $base cmim_l]] \
        ".ends m2branch" ""] \n]
}

# The extractions: M1 on its grid at every corner, and the M2 branch at the
# base copy's bias at every point, each at the base sizes' finger counts.
# The noise parameters scale with the count only to about 1% over the
# search range, and the M2 branch holds C_c, which does not scale.
proc ::danfit::size::extractionPlan {settings simulated} {
    variable root
    set out [file normalize [dict get $settings out]]
    set base [dict get $settings base]
    set widths [fingers $base]
    set m1Reference [expr {int([dict get $base m1_nf])}]
    set m2Reference [expr {int([dict get $base m2_nf])}]
    set program [file join $root bin danfit]
    set plan {}
    foreach corner [dict keys [dict get $settings corners]] {
        set process [dict get $settings corners $corner process]
        set temp [dict get $settings corners $corner temp]
        set k 0
        foreach entry [m1Grid $settings $simulated $corner] {
            lassign $entry j vds
            set width [expr {$m1Reference * [dict get $widths m1]}]
            set folder [file join $out m1 ${corner}_$k]
            lappend plan [dict create kind m1 corner $corner density $j folder $folder \
                label "M1 $corner [format %.3g [expr {1e6 * $j}]] uA/um" \
                command [list [info nameofexecutable] $program extract -device nfet_01v8 \
                    -w [format %.6g $width] -l [dict get $base m1_l] -nf $m1Reference \
                    -id [format %.6g [expr {$j * $width}]] -vds [format %.6f $vds] \
                    -corner $process -temp $temp -rg 0 -out $folder]]
            incr k
        }
        foreach vdd [dict get $settings vdd] {
            set point [list $corner $vdd]
            set copy [baseCopy $settings $simulated $point]
            set density [expr {[dict get $copy id] / ([dict get $copy n2] * [dict get $widths m2])}]
            set folder [file join $out m2 [pointName $point]]
            set offset [expr {[dict get $copy vcas] - [dict get $copy vddv]}]
            file mkdir $folder.files
            set subckt [file join $folder.files m2branch.spice]
            writeText $subckt [m2Subcircuit $settings $m2Reference $offset]
            set current [expr {$density * $m2Reference * [dict get $widths m2]}]
            lappend plan [dict create kind m2 point $point density $density folder $folder \
                label "M2 [pointName $point]" \
                command [list [info nameofexecutable] $program extract -device pfet_01v8 \
                    -subckt $subckt m2branch -id [format %.6g $current] \
                    -vds [format %.6f [expr {[dict get $copy vddv] - [dict get $copy rfout]}]] \
                    -corner $process -temp $temp -out $folder]]
        }
    }
    return $plan
}

# Run the extractions and read each into a part
proc ::danfit::size::extractAll {settings simulated} {
    lassign [frequencies] band f0
    set plan [extractionPlan $settings $simulated]
    say "[llength $plan] extractions of M1 and the M2 branch"
    pooled [lmap entry $plan {dict get $entry command}] \
        [lmap entry $plan {dict get $entry label}] [dict get $settings jobs] "extraction"
    set parts {}
    foreach entry $plan {
        set run [::danfit::feedback::readRun [dict get $entry folder]]
        if {abs([dict get $run freq] - $f0) > 1} {
            error "[dict get $entry folder] is extracted at [dict get $run freq] Hz, not $f0"
        }
        dict set entry part [::danfit::block::device [dict get $run s] \
            [dict get $run parameters] $f0 $band]
        dict set entry run $run
        lappend parts $entry
    }
    return $parts
}

# Frequencies as the keys of every part, the band and f0
proc ::danfit::size::frequencies {} {
    variable band
    variable f0
    return [list [lmap freq $band {format %.6g $freq}] [format %.6g $f0]]
}

# Weights of Lagrange interpolation in ln J through the nearest three grid
# densities, or the one density of a grid of one
proc ::danfit::size::weights {densities j} {
    if {[llength $densities] == 1} {
        return [list 0 1.0]
    }
    set order [lsort -real -index 1 [lmap d $densities {
        list [lsearch -exact $densities $d] [expr {abs(log($d / $j))}]
    }]]
    set chosen [lsort -integer [lmap entry [lrange $order 0 2] {lindex $entry 0}]]
    set x [expr {log($j)}]
    set result {}
    foreach i $chosen {
        set weight 1.0
        set xi [expr {log([lindex $densities $i])}]
        foreach m $chosen {
            if {$m != $i} {
                set xm [expr {log([lindex $densities $m])}]
                set weight [expr {$weight * ($x - $xm) / ($xi - $xm)}]
            }
        }
        lappend result $i $weight
    }
    return $result
}

# M1 at a current density of a corner, interpolated on its grid, per
# reference copy
proc ::danfit::size::m1At {parts corner j} {
    set entries [lmap entry $parts {
        if {[dict get $entry kind] ne "m1" || [dict get $entry corner] ne $corner} continue
        set entry
    }]
    if {![llength $entries]} {
        error "no extraction of M1 at $corner"
    }
    set densities [lmap entry $entries {dict get $entry density}]
    set low [tcl::mathfunc::min {*}$densities]
    set high [tcl::mathfunc::max {*}$densities]
    if {[llength $densities] > 1 && ($j < $low / 1.01 || $j > $high * 1.01)} {
        error [format "M1 at %.4g uA/um lies outside the grid of %s, %.4g to %.4g uA/um" \
            [expr {1e6 * $j}] $corner [expr {1e6 * $low}] [expr {1e6 * $high}]]
    }
    set chosen {}
    set factors {}
    foreach {i weight} [weights $densities $j] {
        lappend chosen [dict get [lindex $entries $i] part]
        lappend factors $weight
    }
    return [::danfit::block::combine $chosen $factors]
}

# The M2 branch extracted at a point
proc ::danfit::size::m2At {parts point} {
    foreach entry $parts {
        if {[dict get $entry kind] eq "m2" && [dict get $entry point] eq $point} {
            return $entry
        }
    }
    error "no extraction of the M2 branch at [pointName $point]"
}

# One impedance or admittance at every frequency of a point's passives
proc ::danfit::size::overBand {passives script} {
    set result [dict create]
    dict for {freq entry} $passives {
        dict set result $freq [apply [list {entry} $script] $entry]
    }
    return $result
}

# Gate resistance of drawn fingers, as extract gives it
proc ::danfit::size::gateOf {settings w nf l} {
    if {[dict get $settings gate] eq "none"} {
        return 0.0
    }
    return [::danfit::extract::gateResistance [dict create rg auto subckt {} w $w nf $nf l $l]]
}

# A constant resistance at every frequency of a point
proc ::danfit::size::resistance {passives value} {
    return [dict map {freq entry} $passives {list $value 0.0}]
}

# M1 and the M2 branch of one pair of finger counts in parallel at a point
proc ::danfit::size::pair {settings parts simulated point n1 n2} {
    lassign $point corner vdd
    set base [dict get $settings base]
    set widths [fingers $base]
    set kelvin [expr {[dict get $settings corners $corner temp] + 273.15}]
    set copy [copyOf $simulated $point $n1 $n2]
    set passives [dict get $simulated $point passives]

    # M1 at its current density, with its drawn gate
    set m1 [::danfit::block::scaled [m1At $parts $corner [density $settings $copy]] \
        [expr {double($n1) / [dict get $base m1_nf]}]]
    set w1 [expr {$n1 * [dict get $widths m1]}]
    set rg1 [gateOf $settings $w1 $n1 [dict get $base m1_l]]
    set m1 [::danfit::block::inputSeries $m1 [resistance $passives $rg1] $kelvin]

    # M2 branch: the switched supply in its common lead, its drawn gate, the
    # parts at gp and C_p in front
    set entry [m2At $parts $point]
    set m2 [::danfit::block::scaled [dict get $entry part] [expr {double($n2) / [dict get $base m2_nf]}]]
    set m2 [::danfit::block::commonLead $m2 [overBand $passives {dict get $entry zdd}] $kelvin]
    set rg2 [gateOf $settings [expr {$n2 * [dict get $widths m2]}] $n2 [dict get $base m2_l]]
    set m2 [::danfit::block::inputSeries $m2 [resistance $passives $rg2] $kelvin]
    set m2 [::danfit::block::shunt $m2 1 [overBand $passives {dict get $entry gp}] $kelvin]
    set cp [dict get $settings units cp]
    set m2 [::danfit::block::inputSeries $m2 [overBand $passives [format {
        ::danfit::complex::inverse [::danfit::complex::scale [dict get $entry mim] %d]
    } $cp]] $kelvin]

    return [dict create part [::danfit::block::parallel $m1 $m2] copy $copy rg1 $rg1 rg2 $rg2]
}

# The block's two-port at a point for a pair and an R_f length, with its
# figures as the benches define them
proc ::danfit::size::predict {settings simulated point pair length} {
    variable cload
    variable rsource
    lassign [frequencies] band f0
    set kelvin [expr {[dict get $settings corners [lindex $point 0] temp] + 273.15}]
    set passives [dict get $simulated $point passives]
    set copy [dict get $pair copy]

    # Both in parallel with R_f, the pull-downs of gn and rfout, and C_in in front
    set ys [overBand $passives [format {dict get $entry rf %s} $length]]
    set core [::danfit::block::parallel [dict get $pair part] \
        [::danfit::block::passive $ys $f0 $kelvin]]
    set core [::danfit::block::shunt $core 1 [overBand $passives {dict get $entry gn}] $kelvin]
    set core [::danfit::block::shunt $core 2 [overBand $passives {dict get $entry out}] $kelvin]
    set total [::danfit::block::inputSeries $core [overBand $passives [format {
        ::danfit::complex::inverse [::danfit::complex::scale [dict get $entry mim] %d]
    } [dict get $settings units cin]]] $kelvin]

    # Figures as the benches define them
    set reflections [::danfit::block::reflection $total $cload]
    set s11 [tcl::mathfunc::max {*}[lmap freq $band {dict get $reflections $freq}]]
    return [dict create s11 $s11 gain [::danfit::block::gain $total $rsource $cload] \
        nf [::danfit::block::noiseFigure $total $rsource] idd [expr {1e3 * [dict get $copy idd]}] \
        rg1 [dict get $pair rg1] rg2 [dict get $pair rg2] density [density $settings $copy]]
}

# Figures of a sign-off's values.csv, row to corner and supply to value,
# for the rows that the search holds and their nominal samples
proc ::danfit::size::readValues {name} {
    variable rows
    variable iddSupply
    set lines [split [string trim [readText $name]] \n]
    set lines [lmap line $lines {
        if {[string index $line 0] eq "#"} continue
        set line
    }]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$name is not a values.csv of signoff (header \"[lindex $lines 0]\")"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "garbled line in $name: \"$line\""
        }
        lassign $fields row where value
        if {![dict exists $rows $row] || [string match "*sample*" $where]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "garbled value in $name: \"$line\""
        }
        if {[regexp {^(\S+) vdd=(\S+)$} $where -> corner vdd]} {
            set point [list $corner [format %g $vdd]]
        } elseif {[regexp {^(\S+)$} $where -> corner]} {
            set point [list $corner [format %g $iddSupply]]
        } else {
            error "garbled point \"$where\" in $name"
        }
        dict set result $row $point $value
    }
    if {![dict size $result]} {
        error "no row of [join [dict keys $rows] {, }] in $name"
    }
    return $result
}

# Figures of every candidate at every point
proc ::danfit::size::evaluate {settings parts simulated} {
    set table {}
    set lengths [dict get $settings rf]
    set count [expr {[llength [pairs $settings]] * [llength $lengths]}]
    say "predicting $count candidates at [llength [points $settings]] points"
    foreach entry [pairs $settings] {
        lassign $entry n1 n2
        set figures [dict create]
        foreach point [points $settings] {
            set pair [pair $settings $parts $simulated $point $n1 $n2]
            foreach length $lengths {
                dict set figures $length $point [predict $settings $simulated $point $pair $length]
            }
        }
        foreach length $lengths {
            lappend table [dict create n1 $n1 n2 $n2 rf_l $length figures [dict get $figures $length]]
        }
        say "predicted M1 $n1 and M2 $n2 fingers at every R_f length"
    }
    return $table
}

# Shortfall of each row of a candidate, in the row's unit, with the point
# where it is largest; below zero is a margin. The current row is left out
# of a run without its supply. The layout allowances and
# the current's mismatch spread are counted against the rows.
proc ::danfit::size::shortfalls {settings candidate} {
    variable iddSupply
    set allowances [dict create s11 [dict get $settings allow-s11] \
        gain [expr {-[dict get $settings allow-gain]}] nf [dict get $settings allow-nf] idd 0.0]
    set result [dict create]
    dict for {row entry} [dict get $settings rows] {
        lassign $entry bound limit
        set worst {}
        dict for {point figures} [dict get $candidate figures] {
            if {$row eq "idd" && [lindex $point 1] != $iddSupply} {
                continue
            }
            set value [expr {[dict get $figures $row] + [dict get $allowances $row]}]
            if {$row eq "idd"} {
                set value [expr {[dict get $figures $row] * [dict get $settings spread]}]
            }
            set short [expr {$bound eq "max" ? $value - $limit : $limit - $value}]
            if {$worst eq "" || $short > [lindex $worst 0]} {
                set worst [list $short $point [dict get $figures $row]]
            }
        }
        if {$worst ne ""} {
            dict set result $row $worst
        }
    }
    return $result
}

# Text of a candidate's sizes
proc ::danfit::size::describe {candidate} {
    return [format "M1 %d fingers, M2 and MC2 %d, R_f l %s um" \
        [dict get $candidate n1] [dict get $candidate n2] [dict get $candidate rf_l]]
}

# The candidate with the largest worst-corner NF margin among those that
# meet every row; between margins within 0.01 dB, the one of less gain,
# so that the R_f fault stays catchable
proc ::danfit::size::choose {settings table} {
    set met {}
    set best {}
    foreach candidate $table {
        set short [shortfalls $settings $candidate]
        dict set candidate shortfalls $short
        set largest [tcl::mathfunc::max {*}[lmap {row entry} $short {lindex $entry 0}]]
        if {$largest <= 0} {
            lappend met $candidate
        }
        if {$best eq "" || $largest < [lindex $best 0]} {
            set best [list $largest $candidate]
        }
    }
    if {![llength $met]} {
        lassign $best largest candidate
        dict for {row entry} [dict get $candidate shortfalls] {
            if {[lindex $entry 0] == $largest} {
                lassign $entry short point value
                error [format "no candidate of the search meets every row: the best, %s, misses %s by %.3g at %s (%.4g)" \
                    [describe $candidate] $row $short [pointName $point] $value]
            }
        }
    }
    set ranked [lsort -command [list [namespace current]::ranking] $met]
    return [list [lindex $ranked 0] $ranked]
}

# Order of candidates that meet the rows: most NF margin, then least gain
proc ::danfit::size::ranking {a b} {
    set nfA [lindex [dict get $a shortfalls nf] 0]
    set nfB [lindex [dict get $b shortfalls nf] 0]
    if {abs($nfA - $nfB) > 0.01} {
        return [expr {$nfA < $nfB ? -1 : 1}]
    }
    set gainA [lindex [dict get $a shortfalls gain] 2]
    set gainB [lindex [dict get $b shortfalls gain] 2]
    return [expr {$gainA < $gainB ? -1 : ($gainA > $gainB ? 1 : 0)}]
}

# Write the figures of every candidate at every point
proc ::danfit::size::writeTables {out table} {
    set lines [list "n1,n2,rf_l_um,corner,vdd_v,s11_db,gain_db,nf_db,idd_ma,m1_density_ua_um"]
    foreach candidate $table {
        dict for {point figures} [dict get $candidate figures] {
            lappend lines [join [list [dict get $candidate n1] [dict get $candidate n2] \
                [dict get $candidate rf_l] {*}$point \
                {*}[lmap key {s11 gain nf idd} {format %.4f [dict get $figures $key]}] \
                [format %.4f [expr {1e6 * [dict get $figures density]}]]] ,]
        }
    }
    writeText [file join $out predictions.csv] "[join $lines \n]\n"
}

# The command line that wrote a sizes file
proc ::danfit::size::commandText {options} {
    set words [list danfit size-lna]
    dict for {key value} $options {
        lappend words -$key $value
    }
    return [join $words]
}

# Lines of a candidate's figures at every point, with the sign-off's beside
# them where values of a sign-off are given
proc ::danfit::size::pointTable {settings candidate} {
    set signoff [expr {[dict exists $settings signoffValues] ? [dict get $settings signoffValues] : {}}]
    set layout "%-9s %5s %8s %8s %8s %8s"
    set header [list corner vdd S11 gain NF idd]
    set units [list "" V dB dB dB mA]
    if {[dict size $signoff]} {
        append layout " %8s %8s %8s %8s %8s %8s"
        lappend header S11_sim gain_sim NF_sim dS11 dgain dNF
        lappend units dB dB dB dB dB dB
    }
    set lines {}
    if {[dict size $signoff]} {
        lappend lines "Simulated figures from [dict get $settings signoff], each difference simulated less predicted"
    }
    lappend lines [format $layout {*}$header] [format $layout {*}$units]
    dict for {point figures} [dict get $candidate figures] {
        lassign $point corner vdd
        set fields [list $corner $vdd {*}[lmap key {s11 gain nf} {format %.2f [dict get $figures $key]}] \
            [format %.3f [dict get $figures idd]]]
        if {[dict size $signoff]} {
            set measured [lmap key {s11 gain nf} {
                expr {[dict exists $signoff $key $point] ? [dict get $signoff $key $point] : ""}
            }]
            lappend fields {*}[lmap value $measured {expr {$value eq "" ? "-" : [format %.2f $value]}}]
            foreach key {s11 gain nf} value $measured {
                lappend fields [expr {$value eq "" ? "-" : [format %+.2f [expr {$value - [dict get $figures $key]}]]}]
            }
        }
        lappend lines [format $layout {*}$fields]
    }
    return $lines
}

# Lines of a candidate's rows: worst figure, where, and the margin with
# the layout allowances
proc ::danfit::size::rowLines {settings candidate} {
    variable iddSupply
    set lines {}
    set short [shortfalls $settings $candidate]
    if {![dict exists $short idd]} {
        lappend lines "idd   not predicted: no point at $iddSupply V"
    }
    dict for {row entry} $short {
        lassign $entry short point value
        lassign [dict get $settings rows $row] bound limit
        lappend lines [format "%-5s %-4s %s: predicted %.3f at %s, margin %.3f with the allowances%s" \
            $row $bound $limit $value [pointName $point] [expr {-$short}] \
            [expr {$short > 0 ? ", missed" : ""}]]
    }
    return $lines
}

# Run size-lna and return the lines of its report
proc ::danfit::size::run {options} {
    set settings [settings $options]
    set out [file normalize [dict get $settings out]]
    dict set settings out $out
    file mkdir $out
    foreach name {sizes.spice predictions.csv} {
        file delete [file join $out $name]
    }
    set started [clock milliseconds]
    set count [expr {[llength [pairs $settings]] * [llength [dict get $settings rf]]}]
    say "[expr {[dict get $settings check] ne "" ? "checking [dict get $settings check]" : "searching $count candidates"}]\
        at [llength [points $settings]] points on [dict get $settings jobs] workers, in $out"

    set simulated [simulatePoints $settings]
    set parts [extractAll $settings $simulated]
    set table [evaluate $settings $parts $simulated]
    writeTables $out $table

    set lines {}
    if {[dict get $settings check] ne ""} {
        set chosen [lindex $table 0]
        lappend lines "Predicted rows of [dict get $settings check] ([describe $chosen])"
    } else {
        lassign [choose $settings $table] chosen ranked
        set changes [dict merge [candidateSizes [dict get $settings base] \
            [dict get $chosen n1] [dict get $chosen n2]] [dict create rf_l [dict get $chosen rf_l]]]
        set text [sizesText [dict get $settings baseFile] $changes [commandText $options]]
        writeText [file join $out sizes.spice] $text
        if {[dict get $settings write] ne ""} {
            writeText [path [dict get $settings write]] $text
        }
        lappend lines "Chosen of [llength $ranked] candidates that meet every row: [describe $chosen]"
        foreach {key name list} [list n1 "M1 fingers" [dict get $settings m1] n2 "M2 fingers" [dict get $settings m2] \
                rf_l "R_f length" [dict get $settings rf]] {
            set value [dict get $chosen $key]
            if {[llength $list] > 1 && ($value == [lindex $list 0] || $value == [lindex $list end])} {
                lappend lines "Note: the chosen $name, $value, lie at an end of the search range"
            }
        }
        lappend lines "" "Next best:"
        foreach other [lrange $ranked 1 4] {
            lappend lines [format "  %s, NF margin %.3f dB" [describe $other] \
                [expr {-[lindex [dict get $other shortfalls nf] 0]}]]
        }
    }
    lappend lines "" [format "Gate: %s (R_g M1 %.3f ohm, M2 %.3f ohm). Allowances for the layout: NF %s dB, S11 %s dB, gain %s dB; current spread %s" \
        [dict get $settings gate] [dict get [lindex [dict values [dict get $chosen figures]] 0] rg1] \
        [dict get [lindex [dict values [dict get $chosen figures]] 0] rg2] \
        [dict get $settings allow-nf] [dict get $settings allow-s11] [dict get $settings allow-gain] \
        [dict get $settings spread]]
    lappend lines "" {*}[pointTable $settings $chosen] "" {*}[rowLines $settings $chosen]
    if {[dict get $settings check] eq ""} {
        lappend lines "" "Sizes in [file join $out sizes.spice]"
    }
    say [format "done in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [join $lines \n]
}
