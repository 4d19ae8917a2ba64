set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
foreach file $files {
    if {![file readable $file]} {
        puts "[file tail $file]: no such test file"
        incr failed
        continue
    }
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary"
        incr failed
        continue
    }
    # a skip counts as a failure, and so does a file that errors out with no failed test
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$skip} {
        puts "$name: $skip skipped, counted as failed"
    }
    if {$status && !$fail && !$skip} {
        puts "$name: exited with an error"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
