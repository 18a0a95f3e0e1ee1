# Clean fixture

package require tcltest 2
namespace import ::tcltest::*

test clean-1.1 {sum of two numbers} {
    expr {1 + 2}
} 3

test clean-1.2 {upper case} {
    string toupper lna
} LNA

cleanupTests
