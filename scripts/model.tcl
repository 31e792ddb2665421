# Model fit library

source [file join [file dirname [info script]] rf.tcl]

namespace eval model {
    variable z0 50.0
    variable pi [expr {acos(-1)}]
}

# divide and scale complex pairs
proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model::cscale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

# convert S parameters to a chain matrix
proc model::s_to_abcd {s11 s21 s12 s22} {
    variable z0
    if {[rf::cabs $s21] == 0} {
        error "a two-port with S21 of zero has no chain matrix"
    }
    set one {1 0}
    set loop [rf::cmul $s12 $s21]
    set twice [cscale $s21 2]
    set a [cdiv [rf::cadd [rf::cmul [rf::cadd $one $s11] [rf::csub $one $s22]] $loop] $twice]
    set b [cscale [cdiv [rf::csub [rf::cmul [rf::cadd $one $s11] [rf::cadd $one $s22]] $loop] $twice] $z0]
    set c [cscale [cdiv [rf::csub [rf::cmul [rf::csub $one $s11] [rf::csub $one $s22]] $loop] $twice] [expr {1 / $z0}]]
    set d [cdiv [rf::cadd [rf::cmul [rf::csub $one $s11] [rf::cadd $one $s22]] $loop] $twice]
    return [list $a $b $c $d]
}

proc model::abcd_to_s {matrix} {
    variable z0
    lassign $matrix a b c d
    set bn [cscale $b [expr {1 / $z0}]]
    set cn [cscale $c $z0]
    set denominator [rf::cadd [rf::cadd $a $bn] [rf::cadd $cn $d]]
    set s11 [cdiv [rf::csub [rf::cadd $a $bn] [rf::cadd $cn $d]] $denominator]
    set s12 [cdiv [cscale [rf::csub [rf::cmul $a $d] [rf::cmul $b $c]] 2] $denominator]
    set s21 [cdiv {2 0} $denominator]
    set s22 [cdiv [rf::csub [rf::cadd $d $bn] [rf::cadd $cn $a]] $denominator]
    return [dict create s11 $s11 s21 $s21 s12 $s12 s22 $s22]
}

proc model::chain_product {first second} {
    lassign $first a b c d
    lassign $second e f g h
    return [list \
        [rf::cadd [rf::cmul $a $e] [rf::cmul $b $g]] [rf::cadd [rf::cmul $a $f] [rf::cmul $b $h]] \
        [rf::cadd [rf::cmul $c $e] [rf::cmul $d $g]] [rf::cadd [rf::cmul $c $f] [rf::cmul $d $h]]]
}

# take one frequency of a Touchstone record
proc model::point {data freq} {
    set index [lsearch -exact -real [dict get $data freq] $freq]
    if {$index < 0} {
        foreach candidate [dict get $data freq] {
            if {abs($candidate - $freq) <= 1e-6 * $freq} {
                set index [lsearch -exact [dict get $data freq] $candidate]
                break
            }
        }
    }
    if {$index < 0} {
        error "no point at $freq Hz"
    }
    set result {}
    foreach key {s11 s21 s12 s22} {
        lappend result [lindex [dict get $data $key] $index]
    }
    return $result
}

# cascade two-ports at one frequency
# Each argument is a Touchstone record; the result is the S parameters of the
# whole cascade at freq.
proc model::cascade {freq args} {
    set matrix {{1 0} {0 0} {0 0} {1 0}}
    foreach data $args {
        set matrix [chain_product $matrix [s_to_abcd {*}[point $data $freq]]]
    }
    return [abcd_to_s $matrix]
}

# take port resistance from reflection
proc model::port_resistance {gamma} {
    variable z0
    set impedance [cscale [cdiv [rf::cadd {1 0} $gamma] [rf::csub {1 0} $gamma]] $z0]
    set resistance [lindex $impedance 0]
    if {$resistance <= 0} {
        error "port resistance $resistance ohm is not positive"
    }
    return $resistance
}

# response of the two-pole section
proc model::pole_gain {freq f_pole q_pole} {
    set x [expr {($freq / $f_pole) ** 2}]
    return [expr {1.0 / sqrt((1 - $x) ** 2 + $x / $q_pole ** 2)}]
}

# fit two poles to a magnitude response
# 1/|H|^2 of a second-order low pass is a quadratic in f^2, so a linear least
# squares fit over the band gives the pole frequency and Q without a search.
# The fitted gain is returned too, but it stands only for the band's level.
proc model::fit_poles {freqs magnitudes f1 f2} {
    set rows {}
    foreach freq $freqs magnitude $magnitudes {
        if {![rf::is_number $freq] || ![rf::is_number $magnitude] || $magnitude <= 0} {
            error "response point \"$freq $magnitude\" is not a positive magnitude"
        }
        if {$freq >= $f1 && $freq <= $f2} {
            lappend rows [list [expr {($freq / 1e9) ** 2}] [expr {1.0 / $magnitude ** 2}]]
        }
    }
    if {[llength $rows] < 5} {
        error "fewer than 5 points from $f1 to $f2 Hz"
    }

    # solve normal equations
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach row $rows {
        lassign $row x y
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $x ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $y * $x ** $k}]
        }
    }
    lassign [solve3 [list \
        [lrange $sums 0 2] [lrange $sums 1 3] [lrange $sums 2 4]] $moments] c0 c1 c2

    # turn coefficients into poles
    if {$c0 <= 0 || $c2 <= 0} {
        error "response from $f1 to $f2 Hz does not fall as two poles"
    }
    set f_pole [expr {1e9 * ($c0 / $c2) ** 0.25}]
    set inverse_q2 [expr {2.0 + $c1 / $c0 * ($f_pole / 1e9) ** 2}]
    if {$inverse_q2 <= 0} {
        error "response from $f1 to $f2 Hz peaks too sharply for two poles"
    }
    return [dict create f_pole $f_pole q_pole [expr {1.0 / sqrt($inverse_q2)}] \
        gain [expr {1.0 / sqrt($c0)}]]
}

# split a pole pair into real poles
# Returns the lower pole first, or nothing when the pair is complex.
proc model::real_poles {f_pole q_pole} {
    set sum [expr {$f_pole / $q_pole}]
    set discriminant [expr {$sum ** 2 - 4 * $f_pole ** 2}]
    if {$discriminant < 0} {
        return {}
    }
    set root [expr {sqrt($discriminant)}]
    return [list [expr {($sum - $root) / 2}] [expr {($sum + $root) / 2}]]
}

proc model::solve3 {matrix vector} {
    set determinant [det3 $matrix]
    if {$determinant == 0} {
        error "singular fit"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $vector $row]
        }
        lappend result [expr {[det3 $replaced] / $determinant}]
    }
    return $result
}

proc model::det3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# open-circuit gain for a two-port figure
# The model is a Thevenin source behind r_out, driven across r_in, so between
# 50 ohm ports |S21| = 2 a |H| r_in / (r_in + 50) * 50 / (r_out + 50).
proc model::open_circuit_gain {s21 r_in r_out freq f_pole q_pole} {
    variable z0
    set divider [expr {2.0 * $r_in / ($r_in + $z0) * $z0 / ($r_out + $z0)}]
    return [expr {$s21 / $divider / [pole_gain $freq $f_pole $q_pole]}]
}

# take third-order intercept from two tones
# The larger of the two products sets the intercept.
proc model::intercept {samples f1 f2 window load} {
    set lower [expr {2 * $f1 - $f2}]
    set upper [expr {2 * $f2 - $f1}]
    set start [lindex $samples 0 0]
    set powers {}
    foreach freq [list $f1 $f2 $lower $upper] {
        set amplitude [rf::tone_amplitude $samples 1 $freq $start [expr {$start + $window}]]
        if {$amplitude <= 0} {
            error "no signal at $freq Hz"
        }
        lappend powers [expr {10 * log10($amplitude ** 2 / (2.0 * $load) / 1e-3)}]
    }
    lassign $powers tone1 tone2 product1 product2
    set tone [expr {($tone1 + $tone2) / 2}]
    set product [expr {max($product1, $product2)}]
    if {$tone - $product < 20} {
        error "third-order products only [format %.1f [expr {$tone - $product}]] dB below the tones"
    }
    return [dict create tone_dbm $tone product_dbm $product \
        oip3_dbm [expr {$tone + ($tone - $product) / 2}]]
}

# set tanh limit from intercept
# For v_sat tanh(u / v_sat) each tone's intercept is at an open-circuit
# amplitude of 2 v_sat, which r_out divides into the load.
proc model::saturation {oip3_dbm r_out load} {
    set amplitude [expr {sqrt(2.0 * $load * 1e-3 * 10 ** ($oip3_dbm / 10.0))}]
    return [expr {$amplitude * ($r_out + $load) / $load / 2.0}]
}
