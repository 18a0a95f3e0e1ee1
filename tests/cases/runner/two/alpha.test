# First of two fixture files

package require tcltest 2
namespace import ::tcltest::*

test alpha-1.1 {passes} {
    expr {1 + 1}
} 2

cleanupTests
