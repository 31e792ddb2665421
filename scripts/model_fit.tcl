# Model fit and comparison

source [file join [file dirname [info script]] model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# figures are taken at these points
set compare_freq 100e6
set pole_band {1e9 8e9}
set tone_freqs {500e6 520e6}
set tone_window 50e-9
set load 50.0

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

# take interstage units from the core schematic
proc interstage_subckt {} {
    global root
    set path [file join $root circuits antler_core.sp]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set units {}
    foreach line [split $text \n] {
        if {![string match XCC* $line]} {
            continue
        }
        if {![regexp {^XCC\d+ IN2 D1 cap_cmim w=\S+ l=\S+$} $line]} {
            error "$path: interstage line \"$line\" is not a unit between IN2 and D1"
        }
        lappend units $line
    }
    if {[llength $units] == 0} {
        error "$path has no interstage units (XCC between IN2 and D1)"
    }
    return ".subckt interstage D1 IN2\n[join $units \n]\n.ends interstage\n"
}

proc model_dut {parameters} {
    set line ".model antler_model antler_step_model"
    dict for {name value} $parameters {
        append line " $name=[format %.8g $value]"
    }
    return ".subckt dut VDD VSS RFIN RFOUT RANGE\nNMODEL VDD VSS RFIN RFOUT RANGE antler_model\n$line\n.ends dut\n"
}

proc s21_db_at {path freq} {
    return [rf::s21_db [rf::read_s2p $path] $freq]
}

proc main {} {
    global root compare_freq pole_band tone_freqs tone_window load

    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    check_header $header
    set circuits [file join $root circuits]
    set bias [list $header $netlist [file join $root benches application.inc] \
        [file join $circuits servo_in.sp] [file join $circuits servo_out.sp] \
        [file join $circuits replica_bias.sp]]

    # start transistor two tones
    set transistors [folder transistors [concat $bias [list [file join $circuits antler_step.sp]]] \
        ".subckt dut VDD VSS RFIN RFOUT RANGE\nXCHIP VDD VSS RFIN RFOUT RANGE antler_step\n.ends dut\n"]
    say "starting two_tone.sp in transistors"
    set two_tone [start_deck $transistors two_tone.sp]

    # simulate blocks
    set blocks [folder blocks [concat $bias [list [file join $circuits in_stage.sp] \
        [file join $circuits range_net.sp] [file join $circuits out_stage.sp]]]]
    write_file [file join $blocks interstage.inc] [interstage_subckt]
    foreach deck {stage1.sp interstage.sp stage2.sp} {
        run_deck $blocks $deck
    }

    # simulate transistor two-port
    run_deck $transistors two_port.sp

    # fit each range
    set parameters [dict create]
    set figures [dict create]
    set stage2 [rf::read_s2p [file join $blocks stage2.s2p]]
    set interstage [rf::read_s2p [file join $blocks interstage.s2p]]
    foreach range {high low} {
        set stage1 [rf::read_s2p [file join $blocks stage1_$range.s2p]]
        set whole [model::cascade $compare_freq $stage1 $interstage $stage2]
        set r_in [model::port_resistance [dict get $whole s11]]
        set r_out [model::port_resistance [dict get $whole s22]]

        # take poles above the band of the compared figure
        set chain [rf::read_s2p [file join $transistors chain_$range.s2p]]
        set magnitudes {}
        foreach s21 [dict get $chain s21] {
            lappend magnitudes [rf::cabs $s21]
        }
        set poles [model::fit_poles [dict get $chain freq] $magnitudes {*}$pole_band]
        set f_pole [dict get $poles f_pole]
        set q_pole [dict get $poles q_pole]
        set gain [model::open_circuit_gain [rf::cabs [dict get $whole s21]] $r_in $r_out \
            $compare_freq $f_pole $q_pole]

        dict set parameters r_in_$range $r_in
        dict set parameters r_out_$range $r_out
        dict set parameters gain_$range $gain
        dict set parameters f_pole_$range $f_pole
        dict set parameters q_pole_$range $q_pole
        dict set figures blocks_s21_${range}_db [rf::db [dict get $whole s21]]
    }

    # set compression from transistor two tones
    finish_deck $two_tone
    set samples [rf::read_table [file join $transistors two_tone.txt] 2]
    set measured [model::intercept $samples {*}$tone_freqs $tone_window $load]
    dict set parameters v_sat [model::saturation [dict get $measured oip3_dbm] \
        [dict get $parameters r_out_high] $load]
    dict set figures transistor_oip3_dbm [dict get $measured oip3_dbm]

    # simulate model in the same benches
    set behavioural [folder model [list $header [file join $root benches application.inc]] \
        [model_dut $parameters]]
    set model_tone [start_deck $behavioural two_tone.sp]
    run_deck $behavioural two_port.sp
    finish_deck $model_tone
    set samples [rf::read_table [file join $behavioural two_tone.txt] 2]
    set modelled [model::intercept $samples {*}$tone_freqs $tone_window $load]

    # compare at 100 MHz
    set error 0.0
    foreach range {high low} {
        set transistor_db [s21_db_at [file join $transistors chain_$range.s2p] $compare_freq]
        set model_db [s21_db_at [file join $behavioural chain_$range.s2p] $compare_freq]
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
        puts [format "f_pole_%s_ghz = %.6g" $range [expr {[dict get $parameters f_pole_$range] / 1e9}]]
        puts [format "q_pole_%s = %.6g" $range [dict get $parameters q_pole_$range]]
    }
    puts [format "v_sat_v = %.6g" [dict get $parameters v_sat]]
}

if {[catch {main} message]} {
    say $message
    exit 1
}
