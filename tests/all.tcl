package require Tcl 8.6
package require tcltest 2.5

set tests_folder [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $tests_folder -singleproc 1 {*}$argv

# keep totals before the final reset
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
trace add execution ::tcltest::cleanupTests enter [list apply {{command operation} {
    if {[lindex $command 1] eq "1"} {
        set ::totals [array get ::tcltest::numTests]
    }
}}]

# count test files that stop with an error
set file_errors 0
trace add execution ::source leave [list apply {{command code result operation} {
    if {$code != 0 && [file extension [lindex $command end]] eq ".test"} {
        incr ::file_errors
    }
}}]

set status [::tcltest::runAllTests]

set passed [dict get $totals Passed]
set failed [expr {[dict get $totals Failed] + $file_errors}]
if {[dict get $totals Total] == 0} {
    puts stderr "no tests ran"
    set status 1
}
puts "$passed passed, $failed failed"
exit [expr {$status || $failed > 0 ? 1 : 0}]
