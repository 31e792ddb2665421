# Overload recovery

set known [file join $cases overload_known.txt]
set windows [file join $cases overload_windows.txt]
set rows [rf::read_table $known 11]

# check known tones
check "source tone of 20 mV" {
    expr {20.0 * log10([rf::tone_amplitude $rows 1 500e6 2e-9 10e-9] / 0.02)}
} 0.0 0.01
check "gain of output over source" {rf::tone_gain_db $rows 1 2 500e6 2e-9 10e-9} [expr {20.0 * log10(2.0)}] 0.01
check "gain of doubled output" {rf::tone_gain_db $rows 1 2 500e6 18e-9 26e-9} [expr {20.0 * log10(4.0)}] 0.01
check "mean of a constant" {rf::window_mean $rows 3 2.03e-9 9.97e-9} 0.6 1e-12
check "script reference gain" {
    dict get [figures [run_figures overload_figures.tcl $known $windows]] gain_ref_db
} 12.0412 0.01
check "script error of doubled output" {
    dict get [figures [run_figures overload_figures.tcl $known $windows]] error_1ns_db
} 6.0206 0.01
check "script error after recovery" {
    dict get [figures [run_figures overload_figures.tcl $known $windows]] error_11ns_db
} 0.0 0.01

# reject bad windows and input
check_error "part of a period" {rf::tone_amplitude $rows 1 500e6 2e-9 9e-9}
check_error "window past the data" {rf::tone_amplitude $rows 1 500e6 32e-9 40e-9}
set sparse {}
foreach {row skipped skipped_too} $rows {
    lappend sparse $row
}
check_error "too few points" {rf::tone_amplitude $sparse 1 500e6 2e-9 10e-9}
foreach name {truncated short unsettled missing} {
    check_script_fails "script rejects overload_$name.txt" overload_figures.tcl [file join $cases overload_$name.txt] $windows
}
check_script_fails "script rejects a missing window list" overload_figures.tcl $known [file join $cases overload_missing_windows.txt]
