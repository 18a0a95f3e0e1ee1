# Stale listing fixture

package require tcltest 2
namespace import ::tcltest::*

test stale-1.1 {fixed since it was listed} {
    expr {1 + 1}
} 2

cleanupTests
