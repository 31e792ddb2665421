# Model fit and comparison

source [file join [file dirname [info script]] model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# figures are taken at these points
# The fit reads the chain below and above the compared frequency, never at it.
set compare_freq 100e6
set shelf_band {10e6 50e6}
set level_band {200e6 500e6}
set pole_band {1e9 8e9}
set tone_freqs {500e6 520e6}
set tone_window 50e-9
set load 50.0

# shelves for each range, lowest corner first
# The high range's second section is C_C's droop against stage 2's input, and
# the low range's switched R_F1 leg adds a coupling corner of its own.
set shelf_names {
    high {{shelf_high f_shelf_high} {couple_high f_couple_high}}
    low {{shelf_low f_shelf_low} {leg_low f_leg_low}}
}

proc say {message} {
    puts stderr "model_fit: $message"
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run this as the model bench of signoff"
    }
    return $env($name)
}

# check header against its corner
proc check_header {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set process [environment SIGNOFF_PROCESS]
    if {![regexp -line "^\\.lib \\S*cornerMOSlv\\.lib mos_${process}(_mismatch)?\\s*\$" $text]} {
        error "$path does not load the $process MOS corner"
    }
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp] || abs($temp - [environment SIGNOFF_TEMP]) > 1e-6} {
        error "$path does not run at [environment SIGNOFF_TEMP] C"
    }
    if {![regexp -line {^\.param vdd=(\S+)\s*$} $text -> vdd] || abs($vdd - [environment SIGNOFF_VDD]) > 1e-9} {
        error "$path does not run at [environment SIGNOFF_VDD] V"
    }
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc include_lines {paths} {
    set text ""
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        append text ".include \"$path\"\n"
    }
    return $text
}

# prepare run folder
proc folder {name includes {dut ""}} {
    global root
    set path [file join [environment SIGNOFF_DIR] $name]
    file mkdir $path
    write_file [file join $path setup.inc] [include_lines $includes]
    if {$dut ne ""} {
        write_file [file join $path dut.inc] $dut
    }
    foreach deck [glob -directory [file join $root benches model] *.sp] {
        file copy -force $deck $path
    }
    return $path
}

# run decks
# A deck runs in its own folder; its log is read for errors because ngspice
# can exit 0 after an analysis stopped.
proc start_deck {path deck} {
    set log [file join $path [file rootname $deck].log]
    set here [pwd]
    cd $path
    set channel [open "|ngspice -b $deck >& $log" w]
    cd $here
    return [list $channel $log]
}

proc finish_deck {run} {
    lassign $run channel log
    if {[catch {close $channel} message]} {
        error "ngspice failed, see $log: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?i)^\s*error} {(?i)simulation interrupted} {(?i)timestep too small} {(?i)aborted}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice reported \"[string trim $line]\" in $log"
        }
    }
}

proc run_deck {path deck} {
    say "running $deck in [file tail $path]"
    finish_deck [start_deck $path $deck]
}

proc model_dut {parameters} {
    set line ".model antler_model antler_step_model"
    dict for {name value} $parameters {
        append line " $name=[format %.8g $value]"
    }
    return ".subckt dut VDD VSS RFIN RFOUT RANGE\nNMODEL VDD VSS RFIN RFOUT RANGE antler_model\n$line\n.ends dut\n"
}

proc main {} {
    global root compare_freq shelf_band level_band pole_band shelf_names tone_freqs tone_window load

    # refuse a fit band that reaches the compared frequency
    foreach band [list $shelf_band $level_band $pole_band] {
        lassign $band f1 f2
        if {$compare_freq >= $f1 && $compare_freq <= $f2} {
            error "fit band $f1 to $f2 Hz holds the compared frequency $compare_freq Hz"
        }
    }

    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    check_header $header
    set circuits [file join $root circuits]
    set transistor_files [list $header $netlist [file join $root benches application.inc] \
        [file join $circuits servo_in.sp] [file join $circuits servo_out.sp] \
        [file join $circuits replica_bias.sp] [file join $circuits antler_step.sp]]
    set model_files [list $header [file join $root benches application.inc]]

    # start transistor two tones
    # The transistors sit behind the bond wire, so the fit sees the return
    # through VDD. The model returns its output port to its own VDD pin and has
    # no decap, so the decks feed it from the board supply directly. The gate
    # lines start near their bias, as in the sign-off benches.
    set transistors [folder transistors $transistor_files \
        ".subckt dut VDD VSS RFIN RFOUT RANGE\nXBOND VDD PIN app_supply\nXCHIP PIN VSS RFIN RFOUT RANGE antler_step\n.ends dut\n.nodeset v(rfin)=0.65 v(xdut.xchip.vg1)=0.65 v(xdut.xchip.vg2)=0.6 v(xdut.xchip.vb)=0.6\n"]
    say "starting two_tone.sp in transistors"
    set two_tone [start_deck $transistors two_tone.sp]

    # simulate transistor two-port
    run_deck $transistors two_port.sp

    # take port resistances in band
    set parameters [dict create]
    set chains [dict create]
    foreach range {high low} {
        set chain [rf::read_s2p [file join $transistors chain_$range.s2p]]
        dict set chains $range $chain
        dict set parameters r_in_$range [model::band_resistance $chain s11 {*}$level_band]
        dict set parameters r_out_$range [model::band_resistance $chain s22 {*}$level_band]
    }

    # simulate board and ports around a unit model
    # With unit gain, flat shelves and poles far above the sweep, the model's
    # S21 is the divider of its ports and the board, which every fitted
    # section multiplies.
    set unit [dict merge $parameters {gain_high 1 gain_low 1 f_pole_high 1e15 f_pole_low 1e15}]
    set board [folder board $model_files [model_dut $unit]]
    run_deck $board two_port.sp

    # fit each range
    set figures [dict create]
    foreach range {high low} {
        set chain [dict get $chains $range]
        set divider [rf::read_s2p [file join $board chain_$range.s2p]]
        set freqs [dict get $chain freq]
        if {[llength $freqs] != [llength [dict get $divider freq]]} {
            error "the $range-range sweeps of the transistors and the unit model differ"
        }
        set magnitudes {}
        foreach freq $freqs s21 [dict get $chain s21] other [dict get $divider freq] through [dict get $divider s21] {
            if {abs($freq - $other) > 1e-6 * $freq} {
                error "the $range-range sweeps of the transistors and the unit model differ at $freq Hz"
            }
            lappend magnitudes [expr {[rf::cabs $s21] / [rf::cabs $through]}]
        }

        # take poles above the band, then level and shelves around it
        set poles [model::fit_poles $freqs $magnitudes {*}$pole_band]
        set f_pole [dict get $poles f_pole]
        set q_pole [dict get $poles q_pole]
        set flat {}
        foreach freq $freqs magnitude $magnitudes {
            lappend flat [expr {$magnitude / [model::pole_gain $freq $f_pole $q_pole]}]
        }
        set fit [model::fit_shelves $freqs $flat [list $shelf_band $level_band] \
            [llength [dict get $shelf_names $range]]]

        dict set parameters gain_$range [dict get $fit gain]
        foreach names [dict get $shelf_names $range] shelf [dict get $fit shelves] {
            lassign $names depth_name corner_name
            lassign $shelf f_shelf depth
            dict set parameters $depth_name $depth
            dict set parameters $corner_name $f_shelf
        }
        dict set parameters f_pole_$range $f_pole
        dict set parameters q_pole_$range $q_pole
        dict set figures shelf_rms_${range}_db [dict get $fit rms_db]
    }

    # set compression from transistor two tones
    finish_deck $two_tone
    set samples [rf::read_table [file join $transistors two_tone.txt] 2]
    set measured [model::intercept $samples {*}$tone_freqs $tone_window $load]
    dict set parameters v_sat [model::saturation [dict get $measured oip3_dbm] \
        [dict get $parameters r_out_high] $load]
    dict set figures transistor_oip3_dbm [dict get $measured oip3_dbm]

    # simulate model in the same benches
    set behavioural [folder model $model_files [model_dut $parameters]]
    set model_tone [start_deck $behavioural two_tone.sp]
    run_deck $behavioural two_port.sp
    finish_deck $model_tone
    set samples [rf::read_table [file join $behavioural two_tone.txt] 2]
    set modelled [model::intercept $samples {*}$tone_freqs $tone_window $load]

    # compare at 100 MHz
    set error 0.0
    foreach range {high low} {
        set transistor_db [rf::s21_db [dict get $chains $range] $compare_freq]
        set model_db [rf::s21_db [rf::read_s2p [file join $behavioural chain_$range.s2p]] $compare_freq]
        dict set figures transistor_s21_${range}_db $transistor_db
        dict set figures model_s21_${range}_db $model_db
        set error [expr {max($error, abs($model_db - $transistor_db))}]
    }

    # print figures
    puts [format "s21_error_db = %.6g" $error]
    puts [format "oip3_dbm = %.6g" [dict get $modelled oip3_dbm]]
    puts [format "oip3_error_db = %.6g" \
        [expr {abs([dict get $modelled oip3_dbm] - [dict get $measured oip3_dbm])}]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    foreach range {high low} {
        puts [format "r_in_%s_ohm = %.6g" $range [dict get $parameters r_in_$range]]
        puts [format "r_out_%s_ohm = %.6g" $range [dict get $parameters r_out_$range]]
        puts [format "gain_%s = %.6g" $range [dict get $parameters gain_$range]]
        foreach names [dict get $shelf_names $range] {
            lassign $names depth_name corner_name
            puts [format "%s = %.6g" $depth_name [dict get $parameters $depth_name]]
            puts [format "%s_mhz = %.6g" $corner_name [expr {[dict get $parameters $corner_name] / 1e6}]]
        }
        puts [format "f_pole_%s_ghz = %.6g" $range [expr {[dict get $parameters f_pole_$range] / 1e9}]]
        puts [format "q_pole_%s = %.6g" $range [dict get $parameters q_pole_$range]]
    }
    puts [format "v_sat_v = %.6g" [dict get $parameters v_sat]]
}

if {[catch {main} message]} {
    say $message
    exit 1
}
