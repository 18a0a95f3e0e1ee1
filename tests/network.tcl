# Resistor networks of extracted netlists

foreach stage {complex fit} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib danfit $stage.tcl]
}

namespace eval network {}

# Read the wire resistors Rw of a netlist as node, node and ohms
proc network::wires {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation with no line before it: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Fail on any Rw line that is not name, two nodes and a positive value
    set wires {}
    foreach line $lines {
        if {![regexp -nocase {^rw} $line]} {
            continue
        }
        if {![regexp -nocase {^rw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]
                || ![string is double -strict $value] || $value <= 0} {
            error "garbled wire resistor: $line"
        }
        lappend wires [list $a $b $value]
    }
    return $wires
}

# Resistance between two nodes of a list of wires
proc network::resistance {wires from to} {
    set neighbours [dict create]
    foreach wire $wires {
        lassign $wire a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    foreach node [list $from $to] {
        if {![dict exists $neighbours $node]} {
            error "node $node is not in the network"
        }
    }
    if {$from eq $to} {
        return 0.0
    }

    # Keep the nodes that a path from the first node reaches
    set reached [dict create $from 1]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach next [dict get $neighbours $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    if {![dict exists $reached $to]} {
        error "no resistive path from $from to $to"
    }

    # Number the reached nodes, with the second node as ground
    set index [dict create]
    foreach node [dict keys $reached] {
        if {$node ne $to} {
            dict set index $node [dict size $index]
        }
    }
    set n [dict size $index]

    # Stamp the conductances
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    foreach wire $wires {
        lassign $wire a b ohms
        if {$a eq $b || ![dict exists $reached $a]} {
            continue
        }
        set g [expr {1.0 / $ohms}]
        set i [expr {[dict exists $index $a] ? [dict get $index $a] : -1}]
        set j [expr {[dict exists $index $b] ? [dict get $index $b] : -1}]
        foreach k [list $i $j] {
            if {$k >= 0} {
                lset matrix $k $k [expr {[lindex $matrix $k $k] + $g}]
            }
        }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $g}]
        }
    }

    # Drive 1 A into the first node
    set current [lrepeat $n 0.0]
    lset current [dict get $index $from] 1.0

    # Solve for the node voltages
    if {[catch {::danfit::fit::solve $matrix $current} voltage]} {
        error "singular network between $from and $to"
    }
    return [lindex $voltage [dict get $index $from]]
}
