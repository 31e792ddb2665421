# Model fit

source [file join $root scripts model.tcl]

set pi [expr {acos(-1)}]

# make two-tone samples
proc two_tone {shape step count} {
    global pi
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$i * $step}]
        set x [expr {sin(2 * $pi * 500e6 * $time) + sin(2 * $pi * 520e6 * $time)}]
        lappend samples [list $time [apply $shape $x $time]]
    }
    return $samples
}

proc write_samples {path samples} {
    set handle [open $path w]
    foreach row $samples {
        puts $handle [format "%.10e %.10e" {*}$row]
    }
    close $handle
}

# check port resistance
check "reflection of 1/3 is 100 ohm" {model::port_resistance {0.33333333333333 0}} 100.0 1e-9
check "reflection of -1/3 is 25 ohm" {model::port_resistance {-0.33333333333333 0}} 25.0 1e-9

# average port resistance over a band
# The band holds the middle two points: 25 and 40 ohm at the input, 70 and
# 90 ohm at the output, so a swapped port reads the other mean.
proc reflection {resistance} {
    return [list [expr {($resistance - 50.0) / ($resistance + 50.0)}] 0]
}
set ports [dict create freq {1e8 2e8 3e8 4e8} \
    s11 [lmap r {100 25 40 60} {reflection $r}] s22 [lmap r {60 70 90 100} {reflection $r}]]
check "input resistance over a band" {model::band_resistance $ports s11 1.5e8 3.5e8} 32.5 1e-9
check "output resistance over a band" {model::band_resistance $ports s22 1.5e8 3.5e8} 80.0 1e-9
check "band edges are inside" {model::band_resistance $ports s11 1e8 2e8} 62.5 1e-9
check "reactance leaves resistance" {
    model::band_resistance [dict create freq {1e8} s11 [list [model::cdiv {-20 30} {80 30}]]] s11 1e8 1e8
} 30.0 1e-9
check_error "no point in the band" {model::band_resistance $ports s11 5e8 6e8}
check_error "reflection outside the unit circle" {
    model::band_resistance [dict create freq {1e8} s11 {{1.5 0}}] s11 1e8 1e8
}

# check shelf response
check "shelf far below its corners" {model::shelf_gain 1e3 40e6 4} 4.0 1e-6
check "shelf at its upper corner" {model::shelf_gain 40e6 40e6 4} [expr {sqrt(32.0 / 17.0)}] 1e-12
check "shelf in band" {model::shelf_gain 4e9 40e6 4} 1.0 1e-3

# fit two real poles
set freqs {}
set magnitudes {}
for {set k 0} {$k <= 40} {incr k} {
    set freq [expr {1e8 * 10 ** ($k / 20.0)}]
    lappend freqs $freq
    lappend magnitudes [expr {4.0 / sqrt((1 + ($freq / 2e9) ** 2) * (1 + ($freq / 9e9) ** 2))}]
}
set fit [model::fit_poles $freqs $magnitudes 1e9 8e9]
check "pole frequency of 2 and 9 GHz" {dict get $fit f_pole} [expr {sqrt(18.0) * 1e9}] 1e5
check "pole Q of 2 and 9 GHz" {dict get $fit q_pole} [expr {sqrt(18.0) / 11.0}] 1e-5
check "band gain of 2 and 9 GHz" {dict get $fit gain} 4.0 1e-6
check "lower real pole" {lindex [model::real_poles {*}[dict values [dict remove $fit gain]]] 0} 2e9 1e5
check "upper real pole" {lindex [model::real_poles {*}[dict values [dict remove $fit gain]]] 1} 9e9 1e5
check "points in either order" {
    dict get [model::fit_poles [lreverse $freqs] [lreverse $magnitudes] 1e9 8e9] f_pole
} [expr {sqrt(18.0) * 1e9}] 1e5

# fit a complex pair
set magnitudes {}
foreach freq $freqs {
    lappend magnitudes [expr {3.0 * [model::pole_gain $freq 5e9 0.7]}]
}
set fit [model::fit_poles $freqs $magnitudes 1e9 8e9]
check "complex pair frequency" {dict get $fit f_pole} 5e9 1e5
check "complex pair Q" {dict get $fit q_pole} 0.7 1e-5
check "complex pair has no real poles" {model::real_poles 5e9 0.7} {}

# reject bad responses
check_error "too few points in band" {model::fit_poles $freqs $magnitudes 1e9 1.2e9}
check_error "garbled magnitude" {model::fit_poles {1e9 2e9} {0.5 x} 1e9 2e9}
check_error "rising response" {
    set rising {}
    foreach freq $freqs {
        lappend rising [expr {1.0 + $freq / 1e9}]
    }
    model::fit_poles $freqs $rising 1e9 8e9
}

# fit shelves to a known response
# Points on the two-port bench's grid, 20 a decade from 10 MHz, read from 10 to
# 50 MHz and from 200 to 500 MHz.
set grid {}
for {set k 0} {$k <= 60} {incr k} {
    lappend grid [expr {1e7 * 10 ** ($k / 20.0)}]
}
set bands {{10e6 50e6} {200e6 500e6}}

proc shelved {gain shelves} {
    global grid
    set result {}
    foreach freq $grid {
        set value $gain
        foreach shelf $shelves {
            set value [expr {$value * [model::shelf_gain $freq {*}$shelf]}]
        }
        lappend result $value
    }
    return $result
}

set fit [model::fit_shelves $grid [shelved 3.0 {{30e6 3.5}}] $bands 1]
check "one shelf, level" {dict get $fit gain} 3.0 1e-6
check "one shelf, corner" {lindex [dict get $fit shelves] 0 0} 30e6 1e2
check "one shelf, depth" {lindex [dict get $fit shelves] 0 1} 3.5 1e-5
check "one shelf, residual" {dict get $fit rms_db} 0.0 1e-6

set magnitudes [shelved 2.0 {{70e6 1.8} {20e6 2.5}}]
set fit [model::fit_shelves $grid $magnitudes $bands 2]
check "two shelves, level" {dict get $fit gain} 2.0 1e-5
check "two shelves, lower corner first" {lindex [dict get $fit shelves] 0 0} 20e6 1e3
check "two shelves, lower depth" {lindex [dict get $fit shelves] 0 1} 2.5 1e-4
check "two shelves, upper corner" {lindex [dict get $fit shelves] 1 0} 70e6 1e3
check "two shelves, upper depth" {lindex [dict get $fit shelves] 1 1} 1.8 1e-4
check "two shelves, points in either order" {
    lindex [dict get [model::fit_shelves [lreverse $grid] [lreverse $magnitudes] $bands 2] shelves] 1 0
} 70e6 1e3
set fit [model::fit_shelves $grid [shelved 2.0 {{20e6 1.8} {70e6 2.5}}] $bands 2]
check "two shelves, deeper upper shelf" {lindex [dict get $fit shelves] 1 1} 2.5 1e-4
check "a dip fits as a shelf below 1" {
    lindex [dict get [model::fit_shelves $grid [shelved 2.0 {{30e6 0.5}}] $bands 1] shelves] 0 1
} 0.5 1e-5

# fit a shelf and a droop, as the high range's C_C gives
set fit [model::fit_shelves $grid [shelved 2.0 {{30e6 3.0} {150e6 0.85}}] $bands 2]
check "shelf and droop, droop corner" {lindex [dict get $fit shelves] 1 0} 150e6 1e4
check "shelf and droop, droop depth" {lindex [dict get $fit shelves] 1 1} 0.85 1e-3

# keep shelves inside their bounds
# A rise across the upper band, as peaking gives, pulls an unbounded second
# shelf far above the sweep, where it trades against the level.
set rising {}
foreach freq $grid value [shelved 4.0 {{30e6 3.5}}] {
    lappend rising [expr {$value * (1 + 0.03 * $freq / 500e6)}]
}
set fit [model::fit_shelves $grid $rising $bands 2]
check "bounded shelf corner" {expr {[lindex [dict get $fit shelves] end 0] <= 300e6 * (1 + 1e-9)}} 1
check "bounded shelf depth" {expr {[lindex [dict get $fit shelves] end 1] >= 1 / 20.0 * (1 - 1e-9)}} 1
check "bounded level" {expr {abs([dict get $fit gain] / 4.0 - 1) < 0.1}} 1
check "clamp corners and depth" {
    lmap value [model::clamp_shelves [list 0.5 [expr {log(5e9)}] [expr {log(1e3)}]]] {format %.6g [expr {exp($value)}]}
} [list [format %.6g [expr {exp(0.5)}]] 3e+08 1.5e+07]

# leave points outside the bands unread
# A point at 100 MHz ten times too high must not move the fit.
set index [lsearch -exact -real $grid 1e8]
set bumped [lreplace $magnitudes $index $index [expr {10 * [lindex $magnitudes $index]}]]
check "point between the bands unread" {
    lindex [dict get [model::fit_shelves $grid $bumped $bands 2] shelves] 1 0
} 70e6 1e3

# reject bad responses
check_error "too few points for two shelves" {
    model::fit_shelves $grid $magnitudes {{10e6 20e6} {200e6 250e6}} 2
}
check_error "no shelf asked for" {model::fit_shelves $grid $magnitudes $bands 0}
check_error "garbled magnitude in a shelf fit" {
    model::fit_shelves $grid [lreplace $magnitudes 3 3 x] $bands 1
}
check_error "zero magnitude in a shelf fit" {
    model::fit_shelves $grid [lreplace $magnitudes 3 3 0] $bands 1
}

# solve small systems
check "solve with a row swap" {model::solve {{0 1} {2 0}} {3 4}} {2.0 3.0}
check "solve three unknowns" {
    lmap value [model::solve {{2 1 1} {1 3 2} {1 0 0}} {4 5 6}] {format %.9f $value}
} {6.000000000 15.000000000 -23.000000000}
check_error "singular system" {model::solve {{1 2} {2 4}} {1 2}}

# measure tone amplitudes
set samples [two_tone {{x time} {
    expr {0.3 * sin(2 * acos(-1) * 500e6 * $time + 0.4) + 0.1 * sin(2 * acos(-1) * 520e6 * $time)}
}} 20e-12 2600]
check "tone amplitude beside another tone" {rf::tone_amplitude $samples 1 500e6 0 50e-9} 0.3 1e-9
check "second tone amplitude" {rf::tone_amplitude $samples 1 520e6 0 50e-9} 0.1 1e-9
check "empty bin" {rf::tone_amplitude $samples 1 480e6 0 50e-9} 0.0 1e-9
check_error "window longer than the record" {model::intercept [lrange $samples 0 999] 500e6 520e6 50e-9 50}
check_error "window of no whole period" {model::intercept $samples 500e6 520e6 50.01e-9 50}

# take intercept of a tanh stage
# For v tanh(g x / v) each tone's intercept is at 2 v, whatever the gain.
set limit 1.2
set drive 0.004
set samples [two_tone [list {x time} "expr {$limit * tanh(4.0 * $drive * \$x / $limit)}"] 20e-12 2600]
set expected [expr {10 * log10((2 * $limit) ** 2 / 100.0 / 1e-3)}]
check "tanh intercept" {dict get [model::intercept $samples 500e6 520e6 50e-9 50] oip3_dbm} $expected 0.05
check "tanh limit from intercept" {model::saturation $expected 50 50} [expr {2 * $limit}] 1e-9
check "tanh limit behind 25 ohm" {model::saturation $expected 25 50} [expr {1.5 * $limit}] 1e-9

# pick larger product in both orders
foreach {name lower upper} {"lower product larger" 2e-3 1e-3 "upper product larger" 1e-3 2e-3} {
    set samples [two_tone [list {x time} "expr {0.1 * \$x + $lower * sin(2 * acos(-1) * 480e6 * \$time)
        + $upper * sin(2 * acos(-1) * 540e6 * \$time)}"] 20e-12 2600]
    check $name {dict get [model::intercept $samples 500e6 520e6 50e-9 50] oip3_dbm} \
        [expr {10 * log10(0.01 / 100.0 / 1e-3) + 10 * log10(0.1 / 2e-3)}] 1e-6
}
check_error "products too close to the tones" {
    model::intercept [two_tone {{x time} {expr {tanh(3.0 * $x)}}} 20e-12 2600] 500e6 520e6 50e-9 50
}

# read two-tone files
write_samples [file join $scratch two_tone.txt] [two_tone {{x time} {expr {0.1 * $x}}} 20e-12 2600]
check "two-tone file" {
    rf::tone_amplitude [rf::read_table [file join $scratch two_tone.txt] 2] 1 520e6 0 50e-9
} 0.1 1e-9
foreach name {garbled truncated short} {
    check_error "two_tone_$name.txt" {
        model::intercept [rf::read_table [file join $cases two_tone_$name.txt] 2] 500e6 520e6 50e-9 50
    }
}
check_error "missing two-tone file" {rf::read_table [file join $cases two_tone_missing.txt] 2}

# refuse a run outside signoff
check_script_fails "model_fit outside signoff" model_fit.tcl

# run compiled model
# Low-frequency S21 follows the port divider, and at the pole frequency the
# second-order section gives exactly Q.
set osdi [file join $root build model antler_step.osdi]

proc compiled_deck {name} {
    global cases scratch osdi
    if {![file exists $osdi]} {
        error "$osdi is missing; run make model"
    }
    set handle [open [file join $cases $name]]
    set deck [string map [list @OSDI@ $osdi] [read $handle]]
    close $handle
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    return [run_ngspice $path]
}

if {[catch {compiled_deck model_two_port.sp} message]} {
    report 0 "compiled model" $message
} else {
    set high [rf::read_s2p [file join $scratch model_high.s2p]]
    set low [rf::read_s2p [file join $scratch model_low.s2p]]
    check "model high-range S21" {rf::cabs [lindex [dict get $high s21] 0]} \
        [expr {2 * 6.0 * 100 / 150.0 * 50 / 75.0}] 1e-4
    check "model high-range S11" {rf::cabs [lindex [dict get $high s11] 0]} [expr {1 / 3.0}] 1e-4
    check "model high-range S22" {rf::cabs [lindex [dict get $high s22] 0]} [expr {1 / 3.0}] 1e-4
    check "model high-range pole" {rf::cabs [lindex [dict get $high s21] end]} \
        [expr {2 * 6.0 * 100 / 150.0 * 50 / 75.0 * 0.8}] 1e-4
    check "model low-range S21" {rf::cabs [lindex [dict get $low s21] 0]} [expr {2 * 3.0 * 0.5 * 0.5}] 1e-4
    check "model low-range pole" {rf::cabs [lindex [dict get $low s21] end]} [expr {2 * 3.0 * 0.5 * 0.5 * 0.4}] 1e-4
}

# run compiled model shelves
# Between matched ports S21 is half the open-circuit gain times the shelves.
# The low range's leg must not act in the high range.
if {[catch {compiled_deck model_shelf.sp} message]} {
    report 0 "compiled model shelves" $message
} else {
    set high [rf::read_s2p [file join $scratch shelf_high.s2p]]
    set low [rf::read_s2p [file join $scratch shelf_low.s2p]]
    check "high-range shelf at 1 kHz" {rf::cabs [lindex [dict get $high s21] 0]} 12.0 1e-3
    check "high-range shelf at its corner" {rf::cabs [lindex [dict get $high s21] 1]} \
        [expr {3.0 * sqrt(32.0 / 17.0)}] 1e-4
    check "high-range shelf above its corner" {rf::cabs [lindex [dict get $high s21] 2]} \
        [expr {3.0 * [model::shelf_gain [lindex [dict get $high freq] 2] 40e6 4]}] 1e-4
    check "low-range shelves at 1 kHz" {rf::cabs [lindex [dict get $low s21] 0]} 6.0 1e-3
    foreach index {1 2} {
        set freq [lindex [dict get $low freq] $index]
        check "low-range shelves at [format %.0f [expr {$freq / 1e6}]] MHz" {
            rf::cabs [lindex [dict get $low s21] $index]
        } [expr {[model::shelf_gain $freq 10e6 2] * [model::shelf_gain $freq 60e6 3]}] 1e-4
    }
}

# drive compiled model into its limit
# The output settles at v_sat across the divider of r_out and the 50 ohm load.
if {[catch {compiled_deck model_large_signal.sp} output]} {
    report 0 "compiled model, large drive" $output
} else {
    check "model output limit" {
        if {![regexp -line {^settled\s*=\s*(\S+)} $output -> settled]} {
            error "no settled output in the ngspice log"
        }
        set settled
    } [expr {0.8 * 50 / 75.0}] 1e-4
}
