# RF figure library

namespace eval rf {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}

    # Band edges may miss the first or last data point by rounding only.
    variable edge_slack 1e-9
}

# resolve path against run folder
proc rf::resolve_path {path} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
            && [file pathtype $path] eq "relative"} {
        return [file join $env(SIGNOFF_DIR) $path]
    }
    return $path
}

# check run deck against its corner
# Kind models does not check that a run used its corner's models, so each post
# step reads the deck that signoff wrote before it trusts the data.
proc rf::check_run {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        return
    }
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set in a signoff run"
        }
    }
    set deck [file join $env(SIGNOFF_DIR) run.sp]
    set handle [open $deck]
    set text [read $handle]
    close $handle

    set process $env(SIGNOFF_PROCESS)
    if {![regexp -line "^\\.lib \\S*cornerMOSlv\\.lib mos_${process}(_mismatch)?\\s*\$" $text]} {
        error "$deck does not load the $process MOS corner"
    }
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp] || ![is_number $temp]
            || abs($temp - $env(SIGNOFF_TEMP)) > 1e-6} {
        error "$deck does not run at $env(SIGNOFF_TEMP) C"
    }
    if {![regexp -line {^\.param vdd=(\S+)\s*$} $text -> vdd] || ![is_number $vdd]
            || abs($vdd - $env(SIGNOFF_VDD)) > 1e-9} {
        error "$deck does not run at $env(SIGNOFF_VDD) V"
    }
    if {![regexp -line {^\.include cells\.spice\s*$} $text]} {
        error "$deck does not include the transistor cells"
    }
}

# combine complex {re im} pairs
proc rf::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc rf::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc rf::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rf::conj {a} {
    lassign $a ar ai
    return [list $ar [expr {-$ai}]]
}

proc rf::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc rf::polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

proc rf::db {z} {
    set magnitude [cabs $z]
    if {$magnitude == 0} {
        error "zero magnitude has no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc rf::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# read file as lines
# A file cut off while being written usually ends without a newline, and its
# last line can still hold the right count of shortened numbers, so refuse it.
proc rf::read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$path: file ends without a newline, last record may be cut off"
    }
    return [split [string trimright $text "\n"] "\n"]
}

# parse Touchstone option line
proc rf::parse_options {path number line} {
    set scales {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}
    set options {scale 1e9 format ma}
    set tokens [string tolower [regexp -all -inline {\S+} [string range $line 1 end]]]
    for {set i 0} {$i < [llength $tokens]} {incr i} {
        set token [lindex $tokens $i]
        if {[dict exists $scales $token]} {
            dict set options scale [dict get $scales $token]
        } elseif {$token in {ri ma db}} {
            dict set options format $token
        } elseif {$token eq "s"} {
            continue
        } elseif {$token eq "r"} {
            incr i
            set resistance [lindex $tokens $i]
            if {![is_number $resistance] || $resistance != 50} {
                error "$path:$number: reference resistance must be R 50, not \"$resistance\""
            }
        } else {
            error "$path:$number: unsupported option \"$token\" (only S parameters, RI/MA/DB, Hz to GHz)"
        }
    }
    return $options
}

proc rf::to_complex {format first second} {
    switch -- $format {
        ri {return [list $first $second]}
        ma {return [polar $first $second]}
        db {return [polar [expr {pow(10.0, $first / 20.0)}] $second]}
    }
}

# read two-port Touchstone file
proc rf::read_s2p {path} {
    set options ""
    set data [dict create freq {} s11 {} s21 {} s12 {} s22 {}]
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }

        # take option line
        if {[string index $line 0] eq "#"} {
            if {$options ne ""} {
                error "$path:$number: second option line"
            }
            if {[llength [dict get $data freq]] > 0} {
                error "$path:$number: option line after data"
            }
            set options [parse_options $path $number $line]
            continue
        }
        if {$options eq ""} {
            error "$path:$number: data before the option line"
        }

        # check record
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "$path:$number: expected 9 numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path:$number: \"$field\" is not a number"
            }
        }
        set freq [expr {[lindex $fields 0] * [dict get $options scale]}]
        set previous [lindex [dict get $data freq] end]
        if {$freq < 0 || ($previous ne "" && $freq <= $previous)} {
            error "$path:$number: frequency $freq Hz does not increase"
        }

        # store parameters in file order
        dict lappend data freq $freq
        set format [dict get $options format]
        foreach key {s11 s21 s12 s22} {first second} [lrange $fields 1 end] {
            dict lappend data $key [to_complex $format $first $second]
        }
    }

    if {[llength [dict get $data freq]] < 2} {
        error "$path: fewer than 2 frequency points"
    }
    return $data
}

# interpolate on log-frequency axis
proc rf::interpolate {freqs values freq} {
    variable edge_slack
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$freq < $first * (1 - $edge_slack) || $freq > $last * (1 + $edge_slack)} {
        error "frequency $freq Hz is outside the data ($first to $last Hz)"
    }
    if {$freq <= $first} {
        return [lindex $values 0]
    }
    if {$freq >= $last} {
        return [lindex $values end]
    }

    set i 1
    while {[lindex $freqs $i] < $freq} {
        incr i
    }
    set fa [lindex $freqs [expr {$i - 1}]]
    set fb [lindex $freqs $i]
    set ya [lindex $values [expr {$i - 1}]]
    set yb [lindex $values $i]
    if {$fa <= 0} {
        error "cannot interpolate on a log axis from 0 Hz"
    }
    set t [expr {log($freq / $fa) / log($fb / $fa)}]
    return [expr {$ya + $t * ($yb - $ya)}]
}

# find extreme over band
proc rf::band_extreme {freqs values f1 f2 which} {
    if {$f1 >= $f2} {
        error "band $f1 to $f2 Hz is empty"
    }
    set candidates [list [interpolate $freqs $values $f1] [interpolate $freqs $values $f2]]
    foreach freq $freqs value $values {
        if {$freq > $f1 && $freq < $f2} {
            lappend candidates $value
        }
    }
    return [tcl::mathfunc::$which {*}$candidates]
}

proc rf::db_list {values} {
    set result {}
    foreach z $values {
        lappend result [db $z]
    }
    return $result
}

# compute stability at one point
proc rf::rollett_k {s11 s21 s12 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set loop [cabs [cmul $s12 $s21]]
    if {$loop == 0} {
        error "K is undefined when S12 S21 is zero"
    }
    return [expr {(1 - [cabs $s11]**2 - [cabs $s22]**2 + [cabs $delta]**2) / (2 * $loop)}]
}

proc rf::edwards_mu {s11 s21 s12 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0} {
        error "mu is undefined for this two-port"
    }
    return [expr {(1 - [cabs $s11]**2) / $denominator}]
}

# take lesser of mu and mu'
proc rf::worst_mu {s11 s21 s12 s22} {
    return [expr {min([edwards_mu $s11 $s21 $s12 $s22], [edwards_mu $s22 $s12 $s21 $s11])}]
}

# derive two-port figures
proc rf::s21_db {data freq} {
    return [interpolate [dict get $data freq] [db_list [dict get $data s21]] $freq]
}

proc rf::bandwidth {data reference} {
    set freqs [dict get $data freq]
    set gains [db_list [dict get $data s21]]
    set target [expr {[interpolate $freqs $gains $reference] - 3.0}]

    # walk segments from reference upward
    set fa $reference
    set ya [interpolate $freqs $gains $reference]
    foreach fb $freqs yb $gains {
        if {$fb <= $reference} {
            continue
        }
        if {$yb <= $target} {
            set t [expr {($ya - $target) / ($ya - $yb)}]
            return [expr {$fa * ($fb / $fa) ** $t}]
        }
        set fa $fb
        set ya $yb
    }
    error "S21 never falls 3 dB below its value at $reference Hz"
}

proc rf::worst_match {data key f1 f2} {
    return [band_extreme [dict get $data freq] [db_list [dict get $data $key]] $f1 $f2 max]
}

proc rf::k_min {data f1 f2} {
    set values {}
    foreach s11 [dict get $data s11] s21 [dict get $data s21] s12 [dict get $data s12] s22 [dict get $data s22] {
        lappend values [rollett_k $s11 $s21 $s12 $s22]
    }
    return [band_extreme [dict get $data freq] $values $f1 $f2 min]
}

proc rf::mu_min {data f1 f2} {
    set values {}
    foreach s11 [dict get $data s11] s21 [dict get $data s21] s12 [dict get $data s12] s22 [dict get $data s22] {
        lappend values [worst_mu $s11 $s21 $s12 $s22]
    }
    return [band_extreme [dict get $data freq] $values $f1 $f2 min]
}

# read table of numbers
proc rf::read_table {path columns} {
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path:$number: expected $columns numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path:$number: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# find output 1 dB compression
proc rf::op1db {table} {
    if {[llength $table] < 4} {
        error "compression table has fewer than 4 points"
    }
    set inputs {}
    set gains {}
    foreach row $table {
        if {[llength $row] != 2 || ![is_number [lindex $row 0]] || ![is_number [lindex $row 1]]} {
            error "compression table row \"$row\" is not two numbers"
        }
        lassign $row pin pout
        if {[llength $inputs] > 0 && $pin <= [lindex $inputs end]} {
            error "compression table is not sorted by input power at $pin dBm"
        }
        lappend inputs $pin
        lappend gains [expr {$pout - $pin}]
    }

    # take small-signal gain
    lassign $gains g0 g1
    if {abs($g0 - $g1) > 0.1} {
        error "no small-signal region"
    }
    set target [expr {($g0 + $g1) / 2.0 - 1.0}]

    # find first compressed point
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain <= $target} {
            set previous [lindex $gains [expr {$i - 1}]]
            set pa [lindex $inputs [expr {$i - 1}]]
            set pb [lindex $inputs $i]
            set pin [expr {$pa + ($previous - $target) / ($previous - $gain) * ($pb - $pa)}]
            return [expr {$pin + $target}]
        }
    }
    error "gain never compresses by 1 dB"
}

# compute noise figure
proc rf::noise_figure {sout gain rs} {
    variable boltzmann
    variable t0
    foreach {name value} [list "output density" $sout gain $gain "source resistance" $rs] {
        if {![is_number $value] || $value <= 0} {
            error "$name \"$value\" must be a positive number"
        }
    }
    set factor [expr {1.0 + $sout / (4.0 * $boltzmann * $t0 * $rs * $gain ** 2)}]
    return [expr {10.0 * log10($factor)}]
}

# cut a window from a waveform table
# Column 0 is time. The window's ends are interpolated, so the result starts
# and stops exactly at START and STOP.
proc rf::window {rows column start stop} {
    if {$stop <= $start} {
        error "window $start to $stop s is empty"
    }
    if {[llength $rows] < 2} {
        error "waveform has fewer than 2 points"
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $start || $last < $stop} {
        error "waveform from $first to $last s does not cover the window $start to $stop s"
    }

    set times {}
    set values {}
    set previous_time ""
    set previous_value ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$value eq ""} {
            error "waveform row at $time s has no column $column"
        }
        if {$previous_time ne "" && $time < $previous_time} {
            error "waveform time $time s goes backwards"
        }
        if {$time > $start && [llength $times] == 0} {
            set fraction [expr {($start - $previous_time) / ($time - $previous_time)}]
            lappend times $start
            lappend values [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        if {$time >= $stop} {
            if {$time > $stop} {
                set fraction [expr {($stop - $previous_time) / ($time - $previous_time)}]
                set value [expr {$previous_value + $fraction * ($value - $previous_value)}]
            }
            lappend times $stop
            lappend values $value
            break
        }
        if {$time >= $start} {
            lappend times $time
            lappend values $value
        }
        set previous_time $time
        set previous_value $value
    }
    return [list $times $values]
}

# find tone amplitude over whole periods
# The products with a sine and a cosine are integrated by the trapezoid rule
# on the simulator's own time points. Fewer than 16 points a period would
# read the amplitude low, so such a window is refused.
proc rf::tone_amplitude {rows column frequency start stop} {
    set periods [expr {($stop - $start) * $frequency}]
    if {$periods < 0.999 || abs($periods - round($periods)) > 1e-6} {
        error "window $start to $stop s is not a whole number of periods at $frequency Hz"
    }
    lassign [window $rows $column $start $stop] times values
    if {[llength $times] - 1 < 16 * round($periods)} {
        error "window $start to $stop s has [expr {[llength $times] - 1}] steps for [expr {round($periods)}] periods"
    }

    set omega [expr {2.0 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set time_a ""
    foreach time_b $times value_b $values {
        set sine_b [expr {$value_b * sin($omega * ($time_b - $start))}]
        set cosine_b [expr {$value_b * cos($omega * ($time_b - $start))}]
        if {$time_a ne ""} {
            set step [expr {$time_b - $time_a}]
            set in_phase [expr {$in_phase + 0.5 * $step * ($sine_a + $sine_b)}]
            set quadrature [expr {$quadrature + 0.5 * $step * ($cosine_a + $cosine_b)}]
        }
        set time_a $time_b
        set sine_a $sine_b
        set cosine_a $cosine_b
    }
    return [expr {2.0 / ($stop - $start) * hypot($in_phase, $quadrature)}]
}

# take gain of a tone between two columns
proc rf::tone_gain_db {rows input output frequency start stop} {
    set amplitude_in [tone_amplitude $rows $input $frequency $start $stop]
    set amplitude_out [tone_amplitude $rows $output $frequency $start $stop]
    if {$amplitude_in == 0 || $amplitude_out == 0} {
        error "no tone in the window $start to $stop s"
    }
    return [expr {20.0 * log10($amplitude_out / $amplitude_in)}]
}

# average a column over a window
proc rf::window_mean {rows column start stop} {
    lassign [window $rows $column $start $stop] times values
    set area 0.0
    set time_a ""
    foreach time_b $times value_b $values {
        if {$time_a ne ""} {
            set area [expr {$area + 0.5 * ($time_b - $time_a) * ($value_a + $value_b)}]
        }
        set time_a $time_b
        set value_a $value_b
    }
    return [expr {$area / ($stop - $start)}]
}

proc rf::window_min {rows column start stop} {
    lassign [window $rows $column $start $stop] times values
    return [tcl::mathfunc::min {*}$values]
}
