package require tcltest 2

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests resets its counts before it returns, so they are taken here
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set failed [tcltest::runAllTests]
array set count $totals
puts "$count(Passed) passed, $count(Failed) failed"
if {$failed || $count(Failed) > 0 || $count(Total) == 0} {
    exit 1
}
