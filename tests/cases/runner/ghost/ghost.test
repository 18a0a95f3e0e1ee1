# Listing without a test fixture

package require tcltest 2
namespace import ::tcltest::*

test ghost-1.1 {only test of the file} {
    expr {1 + 1}
} 2

cleanupTests
