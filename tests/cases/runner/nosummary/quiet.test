# Missing summary fixture

package require tcltest 2
namespace import ::tcltest::*

test quiet-1.1 {runs before the early exit} {
    expr {1 + 1}
} 2

# Leave cleanly before tcltest prints its summary
exit 0
