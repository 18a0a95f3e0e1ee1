# Listed miss fixture

package require tcltest 2
namespace import ::tcltest::*

test miss-1.1 {passing neighbour} {
    expr {2 * 2}
} 4

test miss-1.2 {gain of the sized block} {
    expr {10.0 + 3.0}
} 15.0

cleanupTests
