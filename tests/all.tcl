package require tcltest

# each test file in its own interpreter, so one crash cannot hide the others
set passed 0
set failed 0
foreach file [lsort [glob -directory [file dirname [info script]] *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary line, counted as one failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped tests are counted as failures"
        incr fail $skip
    }
    if {$status != 0 && $fail == 0} {
        incr fail
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
