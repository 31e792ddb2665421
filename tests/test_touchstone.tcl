# Touchstone reader

# read ngspice-style RI file
set data [rf::read_s2p [file join $cases single_pole.s2p]]
check "RI points" {llength [dict get $data freq]} 71
check "RI first frequency" {lindex [dict get $data freq] 0} 1e7 1e-3
check "RI S21 real part" {lindex [dict get $data s21] 0 0} 3.9999 1e-9
check "RI S21 imaginary part" {lindex [dict get $data s21] 0 1} -0.0199995 1e-12
check "RI S22" {lindex [dict get $data s22] end 0} -0.15 1e-12

# read MA file in MHz
set data [rf::read_s2p [file join $cases known_k_below.s2p]]
check "MA frequency" {lindex [dict get $data freq] 1} 1e9 1e-3
check "MA S11 real part" {lindex [dict get $data s11] 1 0} 0.3 1e-9
check "MA S11 imaginary part" {lindex [dict get $data s11] 1 1} 0.4 1e-9
check "MA S22 real part" {lindex [dict get $data s22] 1 0} -0.12 1e-9
check "MA S21 imaginary part" {lindex [dict get $data s21] 1 1} 8.0 1e-9

# read DB file in GHz
set data [rf::read_s2p [file join $cases match_db.s2p]]
check "DB frequency" {lindex [dict get $data freq] 2} 1e9 1e-3
check "DB S21 magnitude" {rf::cabs [lindex [dict get $data s21] 2]} [expr {10 ** (11 / 20.0)}] 1e-9
check "DB S21 angle" {
    lassign [lindex [dict get $data s21] 2] re im
    expr {atan2($im, $re) * 180 / acos(-1)}
} -60.0 1e-9
check "DB S12 dB" {rf::db [lindex [dict get $data s12] 0]} -30.0 1e-9

# read kHz file with lower-case options
set data [rf::read_s2p [file join $cases units_khz.s2p]]
check "kHz frequency" {lindex [dict get $data freq] 2} 3e10 1e-3

# read ngspice wrs2p output
run_ngspice [file join $cases pad3db_sparam.sp]
set data [rf::read_s2p [file join $scratch pad3db.s2p]]
check "wrs2p pad S21" {rf::s21_db $data 1e8} -3.0103 1e-4
check "wrs2p pad S11 below -60 dB" {expr {[rf::worst_match $data s11 1e8 2e9] < -60}} 1
check "wrs2p pad K" {rf::k_min $data 1e7 1e10} 1.25 1e-4
check_error "wrs2p pad never falls 3 dB" {rf::bandwidth $data 1e8}

# reject bad files
foreach name {truncated truncated_number short_record garbled non_increasing
        one_point option_y option_r75 no_option missing} {
    check_error "reject $name.s2p" {rf::read_s2p [file join $cases $name.s2p]}
}
