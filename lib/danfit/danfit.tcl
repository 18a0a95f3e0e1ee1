# danfit package

namespace eval ::danfit {
    variable library [file dirname [file normalize [info script]]]
}

foreach stage {complex twoport kit session bias grid sparam fit gains report smith circles extract corners feedback block size} {
    source [file join $::danfit::library $stage.tcl]
}
unset stage

package provide danfit 0.1
