# A test file for the runner's own test: one pass, two failures.
package require tcltest; namespace import ::tcltest::*
test zz-1 {fails, and is listed} -body {expr 1} -result 2
test zz-2 {passes} -body {expr 1} -result 1
test zz-3 {fails, not listed} -body {expr 1} -result 3
cleanupTests
