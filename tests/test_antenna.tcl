# Antenna count

source [file join $root scripts antenna.tcl]

# count a known report
set known [antenna::count [file join $cases antenna_known.lyrdb]]
check "known report rules" {dict get $known rules} {Ant.a Ant.b_Metal5 Ant.b_TopMetal1 Ant.g}
check "known report counts" {dict get $known counts} {Ant.b_Metal5 2 Ant.b_TopMetal1 1}
check "clean report counts" {dict get [antenna::count [file join $cases antenna_clean.lyrdb]] counts} {}
check "known report cell" {dict get $known top} case

# run the script on reports
set run [run_figures antenna.tcl [file join $cases antenna_known.lyrdb]]
check "script fails on violations" {dict get $run failed} 1
check "script prints each rule's count" {dict get $run stdout} "Ant.b_Metal5 2\nAnt.b_TopMetal1 1\ntotal 3"
set run [run_figures antenna.tcl [file join $cases antenna_clean.lyrdb]]
check "script passes a clean report" {dict get $run failed} 0
check "script prints a zero total" {dict get $run stdout} "total 0"

# refuse unreadable reports
foreach name {truncated garbled unclosed missing} {
    check_script_fails "script rejects antenna_$name.lyrdb" antenna.tcl [file join $cases antenna_$name.lyrdb]
}
check_error "count refuses a report cut short" {antenna::count [file join $cases antenna_truncated.lyrdb]}
set headless [file join $scratch antenna_no_cell.lyrdb]
set handle [open [file join $cases antenna_clean.lyrdb]]
set text [regsub {<top-cell>case</top-cell>} [read $handle] ""]
close $handle
set handle [open $headless w]
puts -nonewline $handle $text
close $handle
check_error "count refuses a report without its cell" {antenna::count $headless}

# judge the deck's run
set finished "25-Dec-2026 22:38:36 | INFO    | Completed running Antenna checks."
check "finished run" {antenna::run_problems 0 $finished} {}
check "run with a non-zero exit" {llength [antenna::run_problems 1 $finished]} 1
check "run without its last step" {llength [antenna::run_problems 0 "Traceback (most recent call last):"]} 1
