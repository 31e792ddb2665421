# Model records

source [file join [file dirname [info script]] .. .. scripts model.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set out [file join $root build model_records]
set record [file join $root doc model_records.md]

set corners {tt slow fast}
set levels {}
for {set level -30} {$level <= 6} {incr level 2} {
    lappend levels $level
}
set spectrum_freqs {10e6 30e6 100e6 300e6 1e9 2e9 2.5e9 3e9 4e9 5e9 7e9 10e9}
set load 50.0
set sweep_failures 0

proc say {message} {
    puts "model_records: $message"
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# run model fit at every corner
proc fit_corners {} {
    global corners signoff out root
    file delete -force $out
    file mkdir $out
    set runs {}
    foreach corner $corners {
        say "fitting the model at $corner"
        set log [file join $out $corner.log]
        set here [pwd]
        cd $root
        lappend runs $corner [open "|$signoff sim signoff/antler_step.toml model --corner $corner --samples 0 --out [file join $out $corner] >& $log" w]
        cd $here
    }
    set failures {}
    foreach {corner channel} $runs {
        if {[catch {close $channel} message]} {
            lappend failures $corner "the fit run failed: [lindex [split [string trim [read_text [file join $out $corner.log]]] \n] end]"
        }
    }
    return $failures
}

proc fit_folder {corner} {
    global out
    set folders [glob -nocomplain -type d [file join $out $corner spec model *]]
    if {[llength $folders] != 1} {
        error "expected one run folder of the model bench at $corner, found [llength $folders]"
    }
    return [lindex $folders 0]
}

# run model two tones over input power
proc sweep {corner range} {
    global root levels out env sweep_failures
    set source [file join [fit_folder $corner] model]
    set path [file join [file dirname $source] sweep_$range]
    file mkdir $path
    foreach name {setup.inc dut.inc} {
        file copy -force [file join $source $name] $path
    }
    set template [read_text [file join $root benches model two_tone.sp]]
    set range_level [expr {$range eq "high" ? "{vdd}" : "0"}]

    # tighten tolerances
    # Products 80 dB below the tones sit on the floor of the bench's tolerances.
    set tolerances ".options reltol=1e-7 abstol=1e-15 vntol=1e-10"
    set rows {}
    foreach level $levels {
        set deck $template
        foreach {pattern line} [list {^\.param tone_dbm = \S+$} ".param tone_dbm = $level" \
                {^\.param range_level = \S+$} ".param range_level = $range_level" \
                {^\.include "dut.inc"$} ".include \"dut.inc\"\n$tolerances"] {
            if {[regsub -line $pattern $deck $line deck] != 1} {
                error "two_tone.sp has no line matching $pattern"
            }
        }
        write_text [file join $path two_tone.sp] $deck

        # load the fit run's models and OSDI files
        set env(SPICE_USERINIT_DIR) [file join $out $corner spice]
        set here [pwd]
        cd $path
        set status [catch {exec ngspice -b two_tone.sp > two_tone_$level.log 2>@1} message]
        cd $here
        if {$status} {
            lappend rows [list $level "no value (ngspice failed, see [file join $path two_tone_$level.log])"]
            incr sweep_failures
            continue
        }
        set samples [rf::read_table [file join $path two_tone.txt] 2]
        set start [lindex $samples 0 0]
        set powers {}
        foreach freq {500e6 520e6 480e6 540e6} {
            set amplitude [rf::tone_amplitude $samples 1 $freq $start [expr {$start + 50e-9}]]
            lappend powers [expr {$amplitude > 0 ? 10 * log10($amplitude ** 2 / 100.0 / 1e-3) : -999}]
        }
        lassign $powers tone1 tone2 product1 product2
        set tone [expr {($tone1 + $tone2) / 2}]
        set product [expr {max($product1, $product2)}]
        lappend rows [list $level [format %.2f $tone] [format %.2f $product] \
            [format %.2f [expr {$tone + ($tone - $product) / 2}]]]
    }
    return $rows
}

# compare S21 of model and transistors
proc spectrum {corner range} {
    global spectrum_freqs
    set folder [fit_folder $corner]
    set transistors [rf::read_s2p [file join $folder transistors chain_$range.s2p]]
    set behavioural [rf::read_s2p [file join $folder model chain_$range.s2p]]
    set rows {}
    foreach freq $spectrum_freqs {
        set transistor_db [rf::s21_db $transistors $freq]
        set model_db [rf::s21_db $behavioural $freq]
        lappend rows [list $freq [format %.2f $transistor_db] [format %.2f $model_db] \
            [format %+.2f [expr {$model_db - $transistor_db}]]]
    }
    lappend rows [list "-3 dB bandwidth (GHz)" \
        [format %.2f [expr {[rf::bandwidth $transistors 100e6] / 1e9}]] \
        [format %.2f [expr {[rf::bandwidth $behavioural 100e6] / 1e9}]] ""]
    return $rows
}

proc parameters {corner} {
    set text [read_text [file join [fit_folder $corner] command.log]]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend result $name $value
        }
    }
    if {![dict exists $result s21_error_db]} {
        error "the fit at $corner printed no s21_error_db"
    }
    return $result
}

proc frequency_label {freq} {
    if {![string is double -strict $freq]} {
        return $freq
    }
    if {$freq >= 1e9} {
        return "[format %g [expr {$freq / 1e9}]] GHz"
    }
    return "[format %g [expr {$freq / 1e6}]] MHz"
}

proc main {} {
    global root record corners sweep_failures

    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set failures [fit_corners]

    set text "<!-- generated by records/model/model_records.tcl (make model-records); do not edit -->\n"
    append text "# Model records\n\n"
    append text "These records were made by `make model-records` on $date, on commit $commit$dirty. "
    append text "At each corner the model bench of the sign-off configuration fitted the Verilog-A model "
    append text "to the transistors (the drawn core extracted, the bias as schematic). "
    append text "The spectra compare the model with those transistors, and the two-tone sweeps run the model alone.\n\n"

    # record failed fits
    if {[llength $failures] > 0} {
        append text "## Failed runs\n\n"
        foreach {corner reason} $failures {
            append text "- $corner: $reason\n"
        }
        append text "\n"
    }

    append text "## Fitted parameters\n\n"
    append text "| Parameter | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
    set table {}
    foreach corner $corners {
        if {[dict exists $failures $corner]} {
            dict set table $corner {}
            continue
        }
        dict set table $corner [parameters $corner]
    }
    foreach name {s21_error_db oip3_dbm oip3_error_db transistor_oip3_dbm r_in_high_ohm r_out_high_ohm gain_high
            shelf_high f_shelf_high_mhz f_pole_high_ghz q_pole_high r_in_low_ohm r_out_low_ohm gain_low
            shelf_low f_shelf_low_mhz leg_low f_leg_low_mhz f_pole_low_ghz q_pole_low v_sat_v} {
        set cells {}
        foreach corner $corners {
            set values [dict get $table $corner]
            lappend cells [expr {[dict exists $values $name] ? [dict get $values $name] : "no value"}]
        }
        append text "| $name | [join $cells { | }] |\n"
    }

    foreach range {high low} {
        append text "\n## S21 from 10 MHz to 10 GHz, $range range\n\n"
        append text "Each cell is transistors / model / model minus transistors, in dB.\n\n"
        append text "| Frequency | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
        set columns {}
        foreach corner $corners {
            if {[dict exists $failures $corner] || [catch {spectrum $corner $range} rows]} {
                lappend columns {}
                continue
            }
            lappend columns $rows
        }
        set labels [lmap row [lsearch -inline -not $columns {}] {lindex $row 0}]
        for {set i 0} {$i < [llength $labels]} {incr i} {
            set cells {}
            foreach rows $columns {
                if {$rows eq {}} {
                    lappend cells "no value"
                } else {
                    lappend cells [join [lsearch -all -inline -not [lrange [lindex $rows $i] 1 end] {}] " / "]
                }
            }
            append text "| [frequency_label [lindex $labels $i]] | [join $cells { | }] |\n"
        }
    }

    foreach range {high low} {
        append text "\n## Two tones at 500 and 520 MHz, $range range, model\n\n"
        append text "Input is the available power of each tone, and output the power of each tone in the 50 ohm load. "
        append text "IM3 is the larger product at 480 or 540 MHz, and OIP3 is extrapolated from each level. "
        append text "Products below about -85 dBm lie near the floor of the simulation, so the OIP3 of the lowest levels reads low.\n\n"
        append text "| Input (dBm) | [join [lmap corner $corners {string cat "$corner output / IM3 / OIP3 (dBm)"}] { | }] |\n"
        append text "|---|[string repeat ---| [llength $corners]]\n"
        set columns {}
        foreach corner $corners {
            if {[dict exists $failures $corner]} {
                lappend columns {}
                continue
            }
            say "sweeping two tones at $corner, $range range"
            lappend columns [sweep $corner $range]
        }
        set inputs [lmap row [lsearch -inline -not $columns {}] {lindex $row 0}]
        for {set i 0} {$i < [llength $inputs]} {incr i} {
            set cells {}
            foreach rows $columns {
                if {$rows eq {}} {
                    lappend cells "no value"
                } else {
                    lappend cells [join [lrange [lindex $rows $i] 1 end] " / "]
                }
            }
            append text "| [lindex $inputs $i] | [join $cells { | }] |\n"
        }
    }

    write_text $record $text
    say "wrote $record"
    if {[llength $failures] > 0 || $sweep_failures > 0} {
        error "[expr {[llength $failures] / 2}] fit runs and $sweep_failures two-tone runs failed; see $record"
    }
}

if {[catch {main} message]} {
    puts stderr "model_records: $message"
    exit 1
}
