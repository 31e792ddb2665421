# Overload recovery record

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root scripts rf.tcl]

# simulations at once
# The machine is shared, so at most two run at a time, whatever JOBS asks.
set jobs [expr {[info exists env(JOBS)] && $env(JOBS) ne "" ? min($env(JOBS), 2) : 2}]
set signoff [expr {[info exists env(SIGNOFF)] && $env(SIGNOFF) ne "" ? $env(SIGNOFF) : "signoff"}]
set folder records/overload
set config $folder/overload.toml
set build build/overload
set record records/overload.md
set commands {}

# runs
# Each is named, and gives its range (1 high, 0 low), corner, burst level in
# dBm and burst length in ns. The -40 dBm burst leaves the amplifier linear, so
# its errors show the floor of the measurement.
set runs {
    high_tt_m40       1 tt   -40 100
    high_tt_m10       1 tt   -10 100
    high_tt_m5        1 tt   -5  100
    high_tt_0         1 tt   0   100
    high_tt_p5        1 tt   5   100
    high_slow_0       1 slow 0   100
    high_fast_0       1 fast 0   100
    low_tt_0          0 tt   0   100
    long_high_tt_m10  1 tt   -10 1000
    long_high_tt_0    1 tt   0   1000
    long_high_slow_0  1 slow 0   1000
    long_high_fast_0  1 fast 0   1000
    long_low_tt_0     0 tt   0   1000
}

# signoff sim calls, one a group of runs
set groups {
    high_tt        {--corner tt --at high_range=1 --at burst_ns=100 --at burst_dbm=-40,-10,-5,0,5}
    high_ends      {--corner slow,fast --at high_range=1 --at burst_ns=100 --at burst_dbm=0}
    low_tt         {--corner tt --at high_range=0 --at burst_ns=100 --at burst_dbm=0}
    long_high_tt   {--corner tt --at high_range=1 --at burst_ns=1000 --at burst_dbm=-10,0}
    long_high_ends {--corner slow,fast --at high_range=1 --at burst_ns=1000 --at burst_dbm=0}
    long_low_tt    {--corner tt --at high_range=0 --at burst_ns=1000 --at burst_dbm=0}
}
set lengths {100 1000}

# probe windows after the burst, as printed by scripts/overload_figures.tcl
set afters {50 100 200 500 1000 2000 5000}
set nodes {
    rfin  "RFIN (M1 gate)"
    fbg   "FBG"
    fbd   "FBD"
    fsw   "FSW (switch to R_F1 leg)"
    drain "M1 drain (D1)"
    gate2 "M2 gate (IN2)"
    vg1   "VG1 (servo output)"
}

proc say {text} {
    puts "overload: $text"
    flush stdout
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# write scratch configuration
# It is the sign-off configuration with the overload bench added, written
# again on every run so that the record follows the project as it is. A 1 us
# burst run took 8.3 minutes on one core at tt, so the bench may take 30.
proc write_configuration {} {
    global config
    set text "# Scratch configuration of the overload record\n"
    append text "# Generated: records/overload/overload.tcl (make overload) writes this file again on every run.\n\n"
    append text [read_text signoff/antler_step.toml]
    append text "\n\[\[bench\]\]\nname = \"overload\"\n"
    append text "deck = \"records/overload/overload.sp\"\n"
    append text "post = \"tclsh scripts/overload_figures.tcl overload.txt windows.txt\"\n"
    append text "minutes = 30\n"
    write_text $config $text
}

# run one signoff sim and keep its output
proc simulate {log arguments} {
    global signoff config jobs commands
    set command [list $signoff sim $config overload {*}$arguments --samples 0 -j $jobs]
    lappend commands [join $command]
    say [join $command]
    set channel [open |[concat $command [list 2>@1]] r]
    set out [open $log w]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $out $line
        lappend lines $line
    }
    close $out
    if {[catch {close $channel} message]} {
        say "signoff sim exited with an error, see $log"
    }
    return $lines
}

# read the figures of each run of a group
# signoff prints only the first figures of a run, so they are read from the
# post step's log in each run folder. The run is identified by the last
# burst_dbm, burst_ns and high_range that its deck sets and by the folder's
# corner, which must match the deck's MOS models.
proc read_runs {group} {
    global build
    set models {tt mos_tt slow mos_ss fast mos_ff}
    set figures {}
    foreach deck [lsort [glob -nocomplain $build/$group/spec/overload/*/run.sp]] {
        set folder [file dirname $deck]
        set text [read_text $deck]
        set levels [regexp -all -inline -line {^\.param burst_dbm=(\S+)\s*$} $text]
        set lengths [regexp -all -inline -line {^\.param burst_ns=(\S+)\s*$} $text]
        set ranges [regexp -all -inline -line {^\.param high_range=(\S+)\s*$} $text]
        if {![regexp {^([a-z]+)_} [file tail $folder] -> corner] || ![dict exists $models $corner]
                || [llength $levels] == 0 || [llength $lengths] == 0 || [llength $ranges] == 0} {
            say "$folder is not a run of this record"
            continue
        }
        if {![regexp -line "^\\.lib \\S*cornerMOSlv\\.lib [dict get $models $corner]\\s*\$" $text]} {
            say "$folder does not load the models of $corner"
            continue
        }
        set key [list [expr {round([lindex $ranges end])}] $corner [format %g [lindex $levels end]] [expr {round([lindex $lengths end])}]]
        dict set figures $key {}
        set log [file join $folder post.log]
        if {![file exists $log]} {
            say "$folder has no post step log"
            continue
        }
        foreach line [split [read_text $log] "\n"] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [rf::is_number $value]} {
                dict set figures $key $name $value
            }
        }
        set run_log [file join $folder run.log]
        if {[file exists $run_log] && [regexp {Total analysis time \(seconds\) = (\S+)} [read_text $run_log] -> seconds]} {
            dict set figures $key analysis_s $seconds
        }
    }
    return $figures
}

proc cpu_seconds {} {
    set fields [split [string trim [read_text /proc/[pid]/stat]]]
    set fields [lrange $fields [expr {[lsearch $fields *)] + 1}] end]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} {
        incr total [lindex $fields $index]
    }
    return [expr {double($total) / $ticks}]
}

proc figure {figures key name} {
    if {[dict exists $figures $key $name]} {
        return [dict get $figures $key $name]
    }
    return ""
}

proc cell {value {format %.3f}} {
    if {$value eq ""} {
        return "no value"
    }
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc microseconds {nanoseconds} {
    return [format %g [expr {$nanoseconds / 1000.0}]]
}

# find time from which the gain stays within a bound
# Returns the first window time after which every window is within BOUND,
# "none" if the last is not, or "" if any window has no value.
proc recovery {errors bound} {
    global afters
    if {"" in $errors} {
        return ""
    }
    set from none
    foreach after [lreverse $afters] error [lreverse $errors] {
        if {abs($error) > $bound} {
            break
        }
        set from $after
    }
    return $from
}

proc recovery_text {from} {
    global afters
    if {$from eq ""} {
        return "no value"
    }
    if {$from eq "none"} {
        return "not by [microseconds [lindex $afters end]] us"
    }
    if {$from == [lindex $afters 0]} {
        return "[microseconds $from] us or less"
    }
    return "[microseconds $from] us"
}

# find largest high-range level at tt that recovers by 0.1 us
# Levels are taken in rising order up to the first that misses 0.1 dB, and the
# -40 dBm floor run is left out.
proc largest_input {errors_by_run length} {
    global runs afters
    set passed ""
    set stopped ""
    set lowest ""
    foreach {name range corner level run_length} $runs {
        if {$range != 1 || $corner ne "tt" || $run_length != $length || $level <= -40} {
            continue
        }
        if {$lowest eq ""} {
            set lowest $level
        }
        set error [lindex [dict get $errors_by_run $name] [lsearch $afters 100]]
        if {$error eq ""} {
            set stopped "no value"
            set step ""
            break
        }
        if {abs($error) > 0.1} {
            set stopped "[format %.2f $error] dB at $level dBm"
            set step [expr {$passed eq "" ? "" : $level - $passed}]
            break
        }
        set passed $level
    }
    set burst "a [expr {$length < 1000 ? "$length ns" : "[microseconds $length] us"}] burst"
    if {$lowest eq ""} {
        return "No high-range run at tt has $burst, so there is no figure for it."
    }
    if {$stopped eq "no value"} {
        return "In the high range at tt, the $level dBm run of $burst has no value at 0.1 us, so there is no figure for it."
    }
    if {$passed eq ""} {
        return "In the high range at tt, none of the levels run leaves the gain within 0.1 dB of its reference 0.1 us after $burst ($stopped), so the largest input with that recovery lies below $lowest dBm and is not given here."
    }
    if {$stopped eq ""} {
        return "In the high range at tt, the gain is within 0.1 dB of its reference 0.1 us after $burst at every level run, up to $passed dBm."
    }
    set text "In the high range at tt, the gain is within 0.1 dB of its reference 0.1 us after $burst of up to **$passed dBm**, and not above it ($stopped)."
    if {$step ne ""} {
        append text " The levels were run in [format %g $step] dB steps, so the limit lies between the two."
    }
    return $text
}

proc write_record {started cpu wall figures} {
    global record runs lengths afters nodes build config signoff commands groups

    set commit [exec git rev-parse --short=12 HEAD]
    set changed [exec git status --porcelain -- circuits benches scripts signoff records/overload]
    set version [lindex [exec $signoff --version] end]
    set date [clock format $started -format %Y-%m-%d -gmt 1]

    set text "# Overload recovery\n\n"
    append text "Generated by records/overload/overload.tcl (`make overload`) on $date from commit $commit"
    if {$changed ne ""} {
        append text ", with uncommitted changes in [join [lsort -unique [lmap line [split $changed \n] {lindex $line end}]] {, }]"
    }
    append text " (signoff $version). Do not edit it by hand. "
    append text "Its [expr {[llength $runs] / 5}] runs took [format %.1f [expr {$cpu / 60.0}]] CPU-minutes and [format %.1f [expr {$wall / 60.0}]] minutes.\n\n"

    append text "A large input drives both stages of antler-step far from their small-signal bias, and the AC-coupled nodes of the core (RFIN, the M2 gate, FBG and FBD) keep part of that shift after the input has gone. "
    append text "Until they have discharged, the gain differs from its small-signal value. "
    append text "This record measures how far and for how long, on the drawn core as Magic extracts it, with the replica bias as its schematic.\n\n"

    # bench
    append text "## Testbench\n\n"
    append text "The deck records/overload/overload.sp holds the whole circuit (antler_step with the application circuit, a 50 ohm source and a 50 ohm load) and starts from its operating point. "
    append text "A 500 MHz burst is applied for 100 ns or 1 us (the deck's burst_ns parameter) with 1 ns edges. "
    append text "A -30 dBm probe tone at 500 MHz is then switched on for one window at a time, 7 ns ahead of the window and off at its end, and its gain is taken over the window's four periods. "
    append text "A window at time t starts t after the end of the burst's falling edge, and the reference window ends 64 ns before the burst starts. "
    append text "Levels are the available power of the 50 ohm source.\n\n"
    append text "scripts/overload_figures.tcl projects the source EMF and the output voltage onto a sine and a cosine over each window, takes the transducer gain from the ratio of the two amplitudes, and prints each window's gain less the reference. "
    append text "It also averages the supply current and the DC level of the inner nodes over each window, and fails the run if the bias moved between time 0 and the reference window. "
    append text "The probe is off between the windows, so the time step grows to 5 ns there. "
    append text "A breakpoint grid every 0.25 ns holds it to about 35 points a period while the probe is on, which reads the reference gain 0.01 dB below a run with 10 ps steps, and in the burst the truncation error alone holds it to about 60 points a period.\n\n"

    # commands
    append text "## Running\n\n"
    append text "```\nmake overload\n```\n\n"
    append text "The target draws the core first. It writes $config again from the sign-off configuration, runs these commands, whose output and run folders are kept under $build/, and writes this file.\n\n```\n"
    foreach command $commands {
        append text "$command\n"
    }
    append text "```\n\n"

    # gain error
    append text "## Gain after the burst\n\n"
    append text "Each column gives the gain error in dB at a time after the burst. "
    append text "The corners are those of the sign-off (tt at 27 C and 1.2 V, slow at 125 C and 1.08 V, fast at -40 C and 1.32 V).\n\n"
    set header "| Range | Corner | Burst (dBm) | Burst length (us) | Reference gain (dB) |"
    set rule "|---|---|---|---|---|"
    foreach after $afters {
        append header " [microseconds $after] us |"
        append rule "---|"
    }
    append header " Supply before (mA) | Supply in burst (mA) | ngspice time (s) |"
    append rule "---|---|---|"
    append text "$header\n$rule\n"
    set errors_by_run {}
    foreach {name range corner level length} $runs {
        set key [list $range $corner [format %g $level] $length]
        set errors [lmap after $afters {figure $figures $key error_${after}ns_db}]
        dict set errors_by_run $name $errors
        set seconds [figure $figures $key analysis_s]
        append text "| [expr {$range ? "high" : "low"}] | $corner | $level | [microseconds $length] | [cell [figure $figures $key gain_ref_db]] |"
        foreach error $errors {
            append text " [cell $error] |"
        }
        append text " [cell [figure $figures $key idd_ref_ma] %.2f] | [cell [figure $figures $key idd_burst_ma] %.2f] | [cell $seconds %.0f] |\n"
    }
    append text "\nA positive error is a gain above the reference. "
    append text "The -40 dBm burst leaves the amplifier linear, so its errors are the floor of the measurement. "
    append text "The supply current includes the choke and is averaged over the reference window and over the last 50 ns of the burst. "
    append text "The ngspice time is the analysis time that ngspice reports for the run. "
    append text "\"no value\" marks a run that failed or timed out, whose log under $build/ says why.\n\n"

    # largest level
    append text "### Largest input\n\n"
    foreach length $lengths {
        append text "[largest_input $errors_by_run $length]\n\n"
    }

    # recovery times
    append text "### Recovery time\n\n"
    append text "The table gives the time after the burst from which every later window is within the bound. "
    append text "Windows were taken only at the times of the table above, so a time here is the first window that met the bound, and the gain may have met it up to one window earlier.\n\n"
    append text "| Range | Corner | Burst (dBm) | Burst length (us) | Within 0.5 dB from | Within 0.1 dB from |\n|---|---|---|---|---|---|\n"
    foreach {name range corner level length} $runs {
        if {$level != 0} {
            continue
        }
        set errors [dict get $errors_by_run $name]
        append text "| [expr {$range ? "high" : "low"}] | $corner | $level | [microseconds $length] | [recovery_text [recovery $errors 0.5]] | [recovery_text [recovery $errors 0.1]] |\n"
    }
    append text "\n"

    # bias nodes
    append text "## Why it recovers slowly\n\n"
    append text "The tables give the DC level of the inner nodes in the 0 dBm runs at tt, in mV. "
    append text "Each is averaged over whole periods before the burst (the reference window), over the last 50 ns of the burst and in each window after it.\n\n"
    foreach {range length title} {
        1 100  "High range, 0 dBm for 0.1 us, tt"
        1 1000 "High range, 0 dBm for 1 us, tt"
        0 100  "Low range, 0 dBm for 0.1 us, tt"
        0 1000 "Low range, 0 dBm for 1 us, tt"
    } {
        set key [list $range tt 0 $length]
        set header "| $title | Before | In burst |"
        set rule "|---|---|---|"
        foreach after $afters {
            append header " [microseconds $after] us |"
            append rule "---|"
        }
        append text "$header\n$rule\n"
        foreach {node label} $nodes {
            append text "| $label | [cell [figure $figures $key ${node}_ref_mv] %.1f] | [cell [figure $figures $key ${node}_burst_mv] %.1f] |"
            foreach after $afters {
                append text " [cell [figure $figures $key ${node}_${after}ns_mv] %.1f] |"
            }
            append text "\n"
        }
        append text "\nIn the burst the lowest values were [cell [figure $figures $key fbg_burst_min_mv] %.0f] mV on FBG, [cell [figure $figures $key fbd_burst_min_mv] %.0f] mV on FBD and [cell [figure $figures $key fsw_burst_min_mv] %.0f] mV on FSW.\n\n"
    }
    append text [explain $figures]

    write_text $record $text
}

# fit a time constant between two windows
# Returns "" unless both shifts have the sign of the first and shrink.
proc time_constant {first second span_us} {
    if {$first == 0 || $first * $second <= 0 || abs($second) >= abs($first)} {
        return ""
    }
    return [expr {$span_us / log($first / $second)}]
}

proc about_us {tau} {
    return [expr {$tau eq "" ? "" : "about [format %.2f $tau] us"}]
}

# explain the longer burst from the 0 dBm high-range runs at tt
# Takes the 100 ns run's M2 gate drop and rise, its error at 0.1 us and its
# M2 gate time constant, to compare.
proc explain_long {figures short_drop short_rise short_error short_tau} {
    set names {drain_ref_mv drain_burst_mv drain_100ns_mv gate2_ref_mv gate2_burst_mv
        gate2_100ns_mv gate2_500ns_mv gate2_1000ns_mv rfin_ref_mv rfin_100ns_mv
        rfin_500ns_mv rfin_1000ns_mv error_100ns_db}
    foreach name $names {
        set value [figure $figures {1 tt 0 1000} $name]
        if {$value eq ""} {
            return "The 0 dBm high-range run of 1 us at tt has no value, so its recovery is not explained here.\n\n"
        }
        set $name $value
    }
    set drain_drop [expr {$drain_ref_mv - $drain_burst_mv}]
    set gate2_drop [expr {$gate2_ref_mv - $gate2_burst_mv}]
    set gate2_rise [expr {$gate2_100ns_mv - $gate2_ref_mv}]
    if {$drain_drop <= 0 || $gate2_drop <= 0 || $gate2_drop >= $short_drop || $gate2_rise <= $short_rise || $error_100ns_db <= 0} {
        return "The 0 dBm high-range run of 1 us at tt does not show the M2 gate recharging further in the burst and rising higher after it than in 100 ns, so its recovery is not explained here.\n\n"
    }
    set text "A 1 us burst leaves C_C more charge, because the M2 gate has longer to recharge while the M1 drain is down. "
    append text "The drain falls by [format %.0f $drain_drop] mV, and by the end of the burst the M2 gate is back within [format %.0f $gate2_drop] mV of its bias ([format %.0f $short_drop] mV after 100 ns). "
    append text "The drain's return then lifts the M2 gate [format %.1f $gate2_rise] mV above its bias at 0.1 us, where the gain is [format %.2f $error_100ns_db] dB high. "
    set short_slope [expr {$short_error / $short_rise}]
    set long_slope [expr {$error_100ns_db / $gate2_rise}]
    if {$long_slope > 0.8 * $short_slope && $long_slope < 1.25 * $short_slope} {
        append text "At 0.1 us the error per mV on the M2 gate is about the same for both lengths "
    } else {
        append text "At 0.1 us the error per mV on the M2 gate differs between the lengths "
    }
    append text "([format %.3f $short_slope] dB/mV after 100 ns and [format %.3f $long_slope] dB/mV after 1 us).\n\n"

    set rfin_shift [expr {$rfin_100ns_mv - $rfin_ref_mv}]
    set drain_shift [expr {$drain_100ns_mv - $drain_ref_mv}]
    set rfin_tau [time_constant [expr {$rfin_500ns_mv - $rfin_ref_mv}] [expr {$rfin_1000ns_mv - $rfin_ref_mv}] 0.5]
    set gate2_tau [time_constant [expr {$gate2_500ns_mv - $gate2_ref_mv}] [expr {$gate2_1000ns_mv - $gate2_ref_mv}] 0.5]
    if {$rfin_shift > 1 && $drain_shift < 0 && $rfin_tau ne "" && $gate2_tau ne "" && $short_tau ne "" && $gate2_tau > $short_tau} {
        append text "The 1 us burst also leaves RFIN [format %.1f $rfin_shift] mV high at 0.1 us, which holds the M1 drain [format %.0f [expr {-$drain_shift}]] mV low. "
        append text "RFIN recovers with a time constant of [about_us $rfin_tau] between 0.5 and 1 us, and the drain is still coming back while the M2 gate discharges, "
        append text "so the M2 gate decays with a time constant of [about_us $gate2_tau] against [about_us $short_tau] after 100 ns.\n\n"
    }
    return $text
}

# explain the recovery from the 0 dBm runs
# Every number is read from the runs. The wording assumes the signs seen on
# the drawn core, so each part is written only when its run shows them.
proc explain {figures} {
    set names {drain_ref_mv drain_burst_mv gate2_ref_mv gate2_burst_mv gate2_100ns_mv
        gate2_500ns_mv gate2_1000ns_mv fbg_100ns_mv fbd_100ns_mv fbg_500ns_mv fbd_500ns_mv
        fbg_1000ns_mv fbd_1000ns_mv rfin_ref_mv rfin_100ns_mv error_100ns_db
        fbg_burst_min_mv fsw_burst_min_mv}
    foreach name $names {
        set value [figure $figures {1 tt 0 100} $name]
        if {$value eq ""} {
            return "The 0 dBm high-range run at tt has no value, so the recovery is not explained here.\n"
        }
        set $name $value
    }
    set drain_drop [expr {$drain_ref_mv - $drain_burst_mv}]
    set gate2_drop [expr {$gate2_ref_mv - $gate2_burst_mv}]
    set gate2_rise [expr {$gate2_100ns_mv - $gate2_ref_mv}]
    set rfin_shift [expr {$rfin_100ns_mv - $rfin_ref_mv}]
    if {$drain_drop <= 0 || $gate2_drop <= 0 || $gate2_rise <= 0 || $error_100ns_db <= 0} {
        return "The 0 dBm high-range run at tt does not show the M1 drain falling in the burst and the M2 gate and the gain above their reference after it, so the recovery is not explained here.\n"
    }
    set gate2_tau [time_constant [expr {$gate2_500ns_mv - $gate2_ref_mv}] [expr {$gate2_1000ns_mv - $gate2_ref_mv}] 0.5]
    set fbg_tau [time_constant $fbg_500ns_mv $fbg_1000ns_mv 0.5]
    set fbd_tau [time_constant $fbd_500ns_mv $fbd_1000ns_mv 0.5]

    set text "In the high range the gain error follows the M2 gate. "
    append text "In a 100 ns burst M1 rectifies, its mean drain current rises, and the M1 drain falls by [format %.0f $drain_drop] mV. "
    append text "C_C (79.7 pF) carries that step to the M2 gate, which falls by [format %.0f $gate2_drop] mV and recharges towards VG2 through the gate feed R_G2 while the burst lasts. "
    append text "When the burst ends, the drain comes back and lifts the M2 gate above its bias by the charge gained, [format %.1f $gate2_rise] mV at 0.1 us, where the gain is [format %.2f $error_100ns_db] dB high. "
    append text "That charge leaves through R_G2 again"
    if {$gate2_tau ne ""} {
        append text ", with a time constant of [about_us $gate2_tau] between 0.5 and 1 us"
    }
    append text ".\n\n"

    if {$fbg_burst_min_mv < -200 && $fsw_burst_min_mv < -200 && $fbg_100ns_mv < 0 && $fbd_100ns_mv > 0} {
        append text "FBG and FBD charge as well. "
        append text "The burst takes FSW and FBG down to [format %.0f $fsw_burst_min_mv] and [format %.0f $fbg_burst_min_mv] mV, "
        append text "so the off switch of the low-range R_F1 leg, whose gate is at ground, conducts on the negative peaks and moves charge from FBG to FBD. "
        append text "FBG is left at [format %.0f $fbg_100ns_mv] mV and FBD at [format %.0f $fbd_100ns_mv] mV at 0.1 us, and both discharge through their rppd resistors to ground"
        if {$fbg_tau ne "" && $fbd_tau ne ""} {
            append text " ([about_us $fbg_tau] and [about_us $fbd_tau])"
        }
        append text ". "
        append text "At those levels the switch is off again, so in the high range the leg is open after the burst, and the gain error follows the M2 gate rather than FBG and FBD. "
    }
    append text "After a 100 ns burst the RFIN bias is [format %.1f $rfin_shift] mV off its reference at 0.1 us.\n\n"
    append text [explain_long $figures $gate2_drop $gate2_rise $error_100ns_db $gate2_tau]

    # low range
    set low {}
    foreach name {drain_ref_mv drain_50ns_mv rfin_ref_mv rfin_50ns_mv gate2_ref_mv error_50ns_db} {
        set value [figure $figures {0 tt 0 100} $name]
        if {$value eq ""} {
            return $text
        }
        dict set low $name $value
    }
    set peak ""
    global afters
    foreach after $afters {
        set value [figure $figures {0 tt 0 100} gate2_${after}ns_mv]
        if {$value ne "" && ($peak eq "" || $value > [lindex $peak 1])} {
            set peak [list $after $value]
        }
    }
    dict with low {
        set drain_shift [expr {$drain_50ns_mv - $drain_ref_mv}]
        set rfin_shift [expr {$rfin_50ns_mv - $rfin_ref_mv}]
    }
    if {$drain_shift < 0 && $rfin_shift > 0 && $peak ne ""} {
        append text "In the low range after a 100 ns burst, the RFIN bias is still [format %.1f $rfin_shift] mV high at 0.05 us, which raises the M1 current and holds the M1 drain [format %.0f [expr {-$drain_shift}]] mV low, and the gain is [format %.2f [expr {abs([dict get $low error_50ns_db])}]] dB [expr {[dict get $low error_50ns_db] < 0 ? "low" : "high"}]. "
        append text "RFIN recharges through the 1.5 kohm gate feed with the 470 pF board block, so the drain comes back more slowly than in the high range, and the M2 gate peaks later, [format %.1f [expr {[lindex $peak 1] - [dict get $low gate2_ref_mv]}]] mV above its bias at [microseconds [lindex $peak 0]] us.\n"
    }
    return $text
}

proc main {} {
    global build record runs groups config signoff

    set started [clock seconds]
    file delete -force $build
    file mkdir $build

    say "writing $config"
    write_configuration
    if {[catch {exec $signoff validate $config 2>@1} message]} {
        error "signoff validate refused $config: $message"
    }

    set figures {}
    dict for {group arguments} $groups {
        say "group $group"
        simulate $build/$group.log [concat $arguments [list --out $build/$group]]
        set figures [dict merge $figures [read_runs $group]]
    }

    set cpu [cpu_seconds]
    set wall [expr {[clock seconds] - $started}]
    say "writing $record"
    write_record $started $cpu $wall $figures
    say "done in $wall s, [format %.0f $cpu] s of CPU"
}

main
