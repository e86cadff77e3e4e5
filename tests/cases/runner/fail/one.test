package require tcltest
namespace import ::tcltest::*
test pass-1 {passes} -body {expr {1 + 1}} -result 2
test fail-1 {wrong result} -body {expr {1 + 1}} -result 3
cleanupTests
