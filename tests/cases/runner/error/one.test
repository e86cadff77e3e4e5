package require tcltest
namespace import ::tcltest::*
test pass-1 {passes} -body {expr {1 + 1}} -result 2
set garbled [dict get {a 1} b]
test pass-2 {never reached} -body {expr {1 + 1}} -result 2
cleanupTests
