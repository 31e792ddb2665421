# Compression point

# check known curves
check "piecewise curve" {rf::op1db [rf::read_table [file join $cases p1db_known.txt] 2]} -7.6666667 1e-6
check "hard limiter" {rf::op1db [rf::read_table [file join $cases p1db_limiter.txt] 2]} 0.0 1e-9
check "script op1db_dbm" {
    dict get [figures [run_figures p1db_figures.tcl [file join $cases p1db_known.txt]]] op1db_dbm
} -7.6666667 1e-6

# reject bad tables
check_error "garbled row in list" {rf::op1db {{-30 -20} {-28 -18} {-26 x} {-24 -15}}}
foreach name {truncated garbled flat unsorted no_small_signal short missing} {
    check_script_fails "script rejects p1db_$name.txt" p1db_figures.tcl [file join $cases p1db_$name.txt]
}
