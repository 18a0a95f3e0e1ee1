# Skipped test fixture

package require tcltest 2
namespace import ::tcltest::*

test skip-1.1 {runs} {
    expr {1 + 1}
} 2

test skip-1.2 {needs a simulator that is never there} -constraints {
    noSimulator
} -body {
    expr {1 + 1}
} -result 2

cleanupTests
