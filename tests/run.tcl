package require tcltest
tcltest::configure -verbose e
set failed 1
set passed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
    set ::passed $numTests(Passed)
}
foreach file [lsort [glob [file join [file dirname [info script]] *.test]]] {
    source $file
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
