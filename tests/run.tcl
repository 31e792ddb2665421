# Run every test

source [file join [file dirname [info script]] lib.tcl]

foreach test [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "== [file tail $test]"
    if {[catch {source $test} message]} {
        report 0 [file tail $test] "stopped: $message"
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
