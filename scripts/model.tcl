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
    set norm [expr {double($br * $br + $bi * $bi)}]
    if {$norm == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model::cscale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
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

# average port resistance over a band
# A series DC block changes only the reactance, so the board's input block
# leaves the resistance read through it unchanged.
proc model::band_resistance {data key f1 f2} {
    set values {}
    foreach freq [dict get $data freq] gamma [dict get $data $key] {
        if {$freq >= $f1 && $freq <= $f2} {
            lappend values [port_resistance $gamma]
        }
    }
    if {[llength $values] == 0} {
        error "no $key point from $f1 to $f2 Hz"
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# response of the two-pole section
proc model::pole_gain {freq f_pole q_pole} {
    set x [expr {($freq / $f_pole) ** 2}]
    return [expr {1.0 / sqrt((1 - $x) ** 2 + $x / $q_pole ** 2)}]
}

# response of one coupling shelf
# (s + 2 pi f_shelf) / (s + 2 pi f_shelf / depth): flat in band, depth times
# the band gain well below f_shelf / depth.
proc model::shelf_gain {freq f_shelf depth} {
    set lower [expr {$f_shelf / $depth}]
    return [expr {sqrt(($freq ** 2 + $f_shelf ** 2) / ($freq ** 2 + $lower ** 2))}]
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
    lassign [solve [list \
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

# fit level and coupling shelves to a magnitude response
# In dB the response is 20 log(gain) plus 10 log((f^2 + z^2) / (f^2 + p^2)) for
# each shelf, with upper corner z and lower corner p. Levenberg-Marquardt steps
# on the logarithms of gain, z and p keep every value positive. Only points
# inside the bands are read, and the shelves come back ordered by corner.
proc model::fit_shelves {freqs magnitudes bands count} {
    set points {}
    foreach freq $freqs magnitude $magnitudes {
        if {![rf::is_number $freq] || ![rf::is_number $magnitude] || $magnitude <= 0} {
            error "response point \"$freq $magnitude\" is not a positive magnitude"
        }
        foreach band $bands {
            lassign $band f1 f2
            if {$freq >= $f1 && $freq <= $f2} {
                lappend points $freq [expr {20 * log10($magnitude)}]
                break
            }
        }
    }
    set unknowns [expr {1 + 2 * $count}]
    if {$count < 1 || [llength $points] / 2 < 2 * $unknowns} {
        error "[expr {[llength $points] / 2}] points in the bands are too few for $count shelves"
    }

    # start from the top band's level and shelves of depth 2 near the lowest band's top
    set top {}
    foreach {freq level} $points {
        if {$freq >= [lindex $bands end 0]} {
            lappend top $level
        }
    }
    set level [expr {[llength $top] ? [tcl::mathop::+ {*}$top] / [llength $top] : [lindex $points end]}]
    set params [list [expr {$level / 20.0 * log(10)}]]
    set corner [lindex $bands 0 1]
    for {set k 0} {$k < $count} {incr k} {
        set zero [expr {0.8 * $corner * 2 ** $k}]
        lappend params [expr {log($zero)}] [expr {log($zero / 2)}]
    }

    # step until the error stops falling
    set residuals [shelf_residuals $params $points]
    set cost [sum_squares $residuals]
    set damping 1e-3
    for {set step 0} {$step < 200 && $damping < 1e12} {incr step} {
        set jacobian [shelf_jacobian $params $points]
        set normal {}
        set gradient {}
        foreach row_i $jacobian {
            set row {}
            foreach row_j $jacobian {
                lappend row [dot $row_i $row_j]
            }
            lappend normal $row
            lappend gradient [expr {-[dot $row_i $residuals]}]
        }
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $unknowns} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1 + $damping)}]
            }
            set trial [clamp_shelves [lmap value $params change [solve $damped $gradient] {expr {$value + $change}}]]
            set trial_residuals [shelf_residuals $trial $points]
            set trial_cost [sum_squares $trial_residuals]
            if {$trial_cost < $cost} {
                break
            }
            set damping [expr {$damping * 4}]
        }
        if {$trial_cost >= $cost} {
            break
        }
        set drop [expr {$cost - $trial_cost}]
        set params $trial
        set residuals $trial_residuals
        set cost $trial_cost
        set damping [expr {$damping / 3}]
        if {$drop <= 1e-12 * $cost} {
            break
        }
    }

    # turn logarithms into shelves
    set shelves {}
    foreach {log_zero log_lower} [lrange $params 1 end] {
        lappend shelves [list [expr {exp($log_zero)}] [expr {exp($log_zero - $log_lower)}]]
    }
    return [dict create gain [expr {exp([lindex $params 0])}] \
        shelves [lsort -real -index 0 $shelves] \
        rms_db [expr {sqrt($cost / ([llength $points] / 2))}]]
}

# keep each shelf's corners between 1 and 300 MHz and its depth within 1/20 to 20
# Without the bounds a shelf that the data hardly sees can run off to a
# corner far above the fit bands, where it trades against the level and
# leaves the normal equations singular.
proc model::clamp_shelves {params} {
    set low [expr {log(1e6)}]
    set high [expr {log(300e6)}]
    set span [expr {log(20.0)}]
    set result [list [lindex $params 0]]
    foreach {log_zero log_lower} [lrange $params 1 end] {
        set log_zero [expr {min(max($log_zero, $low), $high)}]
        set log_lower [expr {min(max($log_lower, $log_zero - $span, $low), $log_zero + $span, $high)}]
        lappend result $log_zero $log_lower
    }
    return $result
}

proc model::shelf_residuals {params points} {
    set result {}
    foreach {freq level} $points {
        set model [expr {20 * [lindex $params 0] / log(10)}]
        foreach {log_zero log_lower} [lrange $params 1 end] {
            set model [expr {$model + 10 * log10(($freq ** 2 + exp(2 * $log_zero))
                / ($freq ** 2 + exp(2 * $log_lower)))}]
        }
        lappend result [expr {$model - $level}]
    }
    return $result
}

# derivatives of each residual, one row for each unknown
proc model::shelf_jacobian {params points} {
    set scale [expr {10 / log(10)}]
    set rows [list [lrepeat [expr {[llength $points] / 2}] [expr {2 * $scale}]]]
    foreach {log_zero log_lower} [lrange $params 1 end] {
        set zeros {}
        set lowers {}
        foreach {freq level} $points {
            set zero2 [expr {exp(2 * $log_zero)}]
            set lower2 [expr {exp(2 * $log_lower)}]
            lappend zeros [expr {2 * $scale * $zero2 / ($freq ** 2 + $zero2)}]
            lappend lowers [expr {-2 * $scale * $lower2 / ($freq ** 2 + $lower2)}]
        }
        lappend rows $zeros $lowers
    }
    return $rows
}

proc model::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc model::sum_squares {values} {
    return [dot $values $values]
}

# solve a small linear system
# Gaussian elimination with partial pivoting.
proc model::solve {matrix vector} {
    set matrix [lmap row $matrix {lmap value $row {expr {double($value)}}}]
    set vector [lmap value $vector {expr {double($value)}}]
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "singular fit"
        }
        foreach name {matrix vector} {
            set swap [lindex [set $name] $column]
            lset $name $column [lindex [set $name] $pivot]
            lset $name $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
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
