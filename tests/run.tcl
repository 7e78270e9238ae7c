# Unit test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Run each test file in its own tclsh and read tcltest's count line
foreach file [lsort [glob [file join $here *.test]]] {
    set name [file tail $file]
    puts "tests: running $name"
    catch {exec tclsh $file </dev/null 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total file_passed file_skipped file_failed]} {
        puts "tests: $name printed no count line, counted as failed"
        incr failed
        continue
    }
    if {$total != $file_passed + $file_skipped + $file_failed} {
        puts "tests: $name counts do not add up, counted as failed"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed
    incr skipped $file_skipped
}

puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
