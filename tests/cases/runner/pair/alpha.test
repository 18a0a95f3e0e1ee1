# Fixture file that passes only while beta.test runs beside it

package require tcltest 2
namespace import ::tcltest::*

# Leave a mark, then wait for the mark of the other file, 200 looks at most
set marks [file join [pwd] build tests runner pair]
file mkdir $marks
close [open [file join $marks alpha] w]

test alpha-1.1 {sees beta.test running beside it} {
    set seen 0
    for {set look 0} {$look < 200 && !$seen} {incr look} {
        set seen [file exists [file join $marks beta]]
        if {!$seen} {
            after 25
        }
    }
    set seen
} 1

cleanupTests
