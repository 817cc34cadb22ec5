package require tcltest
tcltest::configure -verbose e
set failed 0
set passed 0
set files 0

# every file's counts, as cleanupTests resets them after each file
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
    incr ::passed $numTests(Passed)
    incr ::files
}
set tests [lsort [glob [file join [file dirname [info script]] *.test]]]
foreach file $tests {
    source $file
}
if {$files != [llength $tests]} {
    puts "tcltest: $files of [llength $tests] files reached cleanupTests"
    exit 1
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
