# Crashing file fixture

package require tcltest 2
namespace import ::tcltest::*

test crash-1.1 {runs before the crash} {
    expr {1 + 1}
} 2

# Fail outside any test so the file stops early
error "fixture crash outside any test"

cleanupTests
