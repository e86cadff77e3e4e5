package require tcltest
namespace import ::tcltest::*
test pass-1 {passes} -body {expr {1 + 1}} -result 2
test skip-1 {skipped} -constraints nokitConstraint -body {expr {1 + 1}} -result 2
cleanupTests
