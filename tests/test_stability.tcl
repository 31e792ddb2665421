# Stability factors

proc swap_ports {data} {
    return [dict create freq [dict get $data freq] s11 [dict get $data s22] \
        s21 [dict get $data s12] s12 [dict get $data s21] s22 [dict get $data s11]]
}

proc at_point {data i} {
    set point {}
    foreach key {s11 s21 s12 s22} {
        lappend point [lindex [dict get $data $key] $i]
    }
    return $point
}

# check K above one
set above [rf::read_s2p [file join $cases known_k_above.s2p]]
check "K above one" {rf::k_min $above 1e7 3e10} 1.9 1e-6
check "mu at 1 GHz" {rf::edwards_mu {*}[at_point $above 1]} 1.97224362 1e-6
check "mu' at 1 GHz" {rf::edwards_mu {*}[lreverse [at_point $above 1]]} 1.40831892 1e-6
check "mu_min above one" {rf::mu_min $above 1e7 3e10} 1.40831892 1e-6

# check K below one
set below [rf::read_s2p [file join $cases known_k_below.s2p]]
check "K below one" {rf::k_min $below 1e7 3e10} 0.85 1e-6
check "mu_min below one" {rf::mu_min $below 1e7 3e10} 0.61114723 1e-6

# swap ports from file
set swapped [rf::read_s2p [file join $cases known_k_above_swapped.s2p]]
check "K swapped file" {rf::k_min $swapped 1e7 3e10} 1.9 1e-6
check "mu_min swapped file" {rf::mu_min $swapped 1e7 3e10} 1.40831892 1e-6

# swap ports in test
set below_swapped [swap_ports $below]
check "K swapped in test" {rf::k_min $below_swapped 1e7 3e10} 0.85 1e-6
check "mu_min swapped in test" {rf::mu_min $below_swapped 1e7 3e10} 0.61114723 1e-6

# check kHz file matches
set khz [rf::read_s2p [file join $cases units_khz.s2p]]
check "K kHz file" {rf::k_min $khz 1e7 3e10} 1.9 1e-6

# reject band outside data
check_error "K band past data" {rf::k_min $above 1e7 4e10}
check_error "mu band below data" {rf::mu_min $above 1e6 3e10}
