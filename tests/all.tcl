# Runs every tcltest file in tests/ and exits non-zero if any case failed.
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set failed [runAllTests]
# runAllTests returns 1 when a case failed; a file that could not be
# sourced counts as a failure too.
if {$failed || [llength $::tcltest::failFiles] > 0} {
    puts "tests: FAILED"
    exit 1
}
puts "tests: all passed"
exit 0
