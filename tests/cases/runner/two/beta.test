# Second of two fixture files

package require tcltest 2
namespace import ::tcltest::*

test beta-1.1 {fails and is listed} {
    expr {1 + 1}
} 5

cleanupTests
