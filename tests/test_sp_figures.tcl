# S-parameter figures

# check single-pole response
set pole [rf::read_s2p [file join $cases single_pole.s2p]]
check "pole S21 at 100 MHz" {rf::s21_db $pole 1e8} 12.030356 1e-4
check "pole bandwidth" {rf::bandwidth $pole 1e8} 2.00025e9 5e6
check "pole worst S11" {rf::worst_match $pole s11 1e8 2e9} -20.0 1e-4
check "pole worst S22" {rf::worst_match $pole s22 1e8 2e9} -16.478175 1e-4

# check interpolated dB response
set match [rf::read_s2p [file join $cases match_db.s2p]]
check "S21 at data point" {rf::s21_db $match 1e8} 12.0 1e-9
check "S21 between points" {rf::s21_db $match 2e9} 9.5 1e-9
check "bandwidth between points" {rf::bandwidth $match 1e8} 2.5198421e9 1e3
check "worst S11 inside band" {rf::worst_match $match s11 1e8 2e9} -12.0 1e-9
check "worst S11 at band edge" {rf::worst_match $match s11 1.5e9 8e9} -13.7548875 1e-6
check "worst S22 at band edge" {rf::worst_match $match s22 1e8 2e9} -15.0 1e-9

# reject figures outside data
check_error "S21 below data" {rf::s21_db $match 5e6}
check_error "match band past data" {rf::worst_match $match s11 1e8 4e10}
check_error "empty band" {rf::worst_match $match s11 2e9 1e9}
set flat [dict create freq {1e7 1e10} s11 {{0.1 0} {0.1 0}} s21 {{2 0} {2 0}} \
    s12 {{0.01 0} {0.01 0}} s22 {{0.1 0} {0.1 0}}]
check_error "bandwidth never reached" {rf::bandwidth $flat 1e8}

# run script on dB case
set run [run_figures sp_figures.tcl [file join $cases match_db.s2p]]
check "script figure names" {dict keys [figures $run]} {s21_db s21_1ghz_db s21_band_min_db s21_band_max_db s21_ripple_db bw_ghz s11_db s22_db k_min mu_min}
set values [figures $run]
check "script s21_db" {dict get $values s21_db} 12.0 1e-6
check "script s21_1ghz_db" {dict get $values s21_1ghz_db} 11.0 1e-6
check "script s21_band_min_db" {dict get $values s21_band_min_db} 11.0 1e-6
check "script s21_band_max_db" {dict get $values s21_band_max_db} 12.0 1e-6
check "script s21_ripple_db" {dict get $values s21_ripple_db} 1.0 1e-6
check "script bw_ghz" {dict get $values bw_ghz} 2.5198421 1e-6
check "script s11_db" {dict get $values s11_db} -12.0 1e-6
check "script s22_db" {dict get $values s22_db} -15.0 1e-6
check "script k_min" {dict get $values k_min} 3.9631832 1e-6
check "script mu_min" {dict get $values mu_min} 1.9567976 1e-6

# run script on single-pole case
set values [figures [run_figures sp_figures.tcl [file join $cases single_pole.s2p]]]
check "pole script s21_1ghz_db" {dict get $values s21_1ghz_db} [expr {20 * log10(4 / sqrt(1.25))}] 1e-4
check "pole script bw_ghz" {dict get $values bw_ghz} 2.00025 5e-3
check "pole script k_min" {dict get $values k_min} 12.131713 1e-4
check "pole script mu_min" {dict get $values mu_min} 5.365865 1e-4

# bound gain in band
set values [figures [run_figures sp_figures.tcl [file join $cases band_ripple.s2p]]]
check "ripple case s21_band_min_db" {dict get $values s21_band_min_db} 11.0 1e-6
check "ripple case s21_band_max_db" {dict get $values s21_band_max_db} 14.235337 1e-6
check "ripple case s21_ripple_db" {dict get $values s21_ripple_db} 3.235337 1e-6
check "ripple case s21_1ghz_db" {dict get $values s21_1ghz_db} 11.239020 1e-6
set values [figures [run_figures sp_figures.tcl [file join $cases single_pole.s2p]]]
check "pole script s21_band_min_db" {dict get $values s21_band_min_db} [expr {20 * log10(4 / sqrt(1.25))}] 1e-4
check "pole script s21_band_max_db" {dict get $values s21_band_max_db} 12.030356 1e-4

# take gain and its bounds in band alone
set values [figures [run_figures sp_figures.tcl --gain [file join $cases match_db.s2p]]]
check "gain-only figure names" {dict keys $values} {s21_db s21_band_min_db s21_band_max_db s21_ripple_db}
check "gain-only s21_db" {dict get $values s21_db} 12.0 1e-6
check "gain-only s21_band_min_db" {dict get $values s21_band_min_db} 11.0 1e-6
check "gain-only s21_band_max_db" {dict get $values s21_band_max_db} 12.0 1e-6
set values [figures [run_figures sp_figures.tcl --gain [file join $cases band_ripple.s2p]]]
check "gain-only ripple case s21_band_min_db" {dict get $values s21_band_min_db} 11.0 1e-6
check "gain-only ripple case s21_band_max_db" {dict get $values s21_band_max_db} 14.235337 1e-6
check "gain-only ripple case s21_ripple_db" {dict get $values s21_ripple_db} 3.235337 1e-6
check_script_fails "gain-only script rejects gain_sweep_short.s2p" sp_figures.tcl --gain [file join $cases gain_sweep_short.s2p]
check "gain-only pole s21_db" {
    dict get [figures [run_figures sp_figures.tcl --gain [file join $cases single_pole.s2p]]] s21_db
} 12.030356 1e-4
check_script_fails "gain-only script rejects truncated.s2p" sp_figures.tcl --gain [file join $cases truncated.s2p]
check_script_fails "gain-only script rejects no file" sp_figures.tcl --gain

# resolve relative names
set relative_folder [file join $scratch relative]
file mkdir $relative_folder
file copy -force [file join $cases match_db.s2p] [file join $cases run_slow.sp] $relative_folder
file rename -force [file join $relative_folder run_slow.sp] [file join $relative_folder run.sp]
array set env [list SIGNOFF_DIR $relative_folder SIGNOFF_PROCESS ss SIGNOFF_TEMP 125 SIGNOFF_VDD 1.08]
check "name relative to SIGNOFF_DIR" {
    dict get [figures [run_figures sp_figures.tcl match_db.s2p]] s22_db
} -15.0 1e-6
foreach name {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} { unset env($name) }
set here [pwd]
cd $root
check "name relative to current folder" {
    dict get [figures [run_figures sp_figures.tcl tests/cases/match_db.s2p]] s22_db
} -15.0 1e-6
cd $here

# reject bad runs
foreach name {truncated truncated_number garbled short_band short_band_low missing} {
    check_script_fails "script rejects $name.s2p" sp_figures.tcl [file join $cases $name.s2p]
}
check_script_fails "script rejects no argument" sp_figures.tcl
