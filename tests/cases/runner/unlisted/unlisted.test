# Unlisted failure fixture

package require tcltest 2
namespace import ::tcltest::*

test unlisted-1.1 {wrong sum} {
    expr {1 + 1}
} 3

test unlisted-1.2 {} {
    expr {1 + 1}
} 4

cleanupTests
