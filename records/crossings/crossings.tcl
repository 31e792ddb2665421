# Crossing corners record

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root scripts rf.tcl]

set jobs [expr {[info exists env(JOBS)] && $env(JOBS) ne "" ? $env(JOBS) : 3}]
set signoff [expr {[info exists env(SIGNOFF)] && $env(SIGNOFF) ne "" ? $env(SIGNOFF) : "signoff"}]
set folder records/crossings
set config $folder/crossings.toml
set limits $folder/crossings.limits.toml
set build build/crossings
set record records/crossings.md
set commands {}

# crossing corners
# Each is named by its kit keys, its temperature end and its supply end.
set crossings {
    ss_wcs_cold_low   ss wcs -40 1.08
    ss_wcs_cold_high  ss wcs -40 1.32
    ff_bcs_hot_low    ff bcs 125 1.08
    ss_bcs_cold_low   ss bcs -40 1.08
    ss_bcs_cold_high  ss bcs -40 1.32
    ss_bcs_hot_low    ss bcs 125 1.08
    ss_bcs_hot_high   ss bcs 125 1.32
    ff_wcs_cold_low   ff wcs -40 1.08
    ff_wcs_cold_high  ff wcs -40 1.32
    ff_wcs_hot_low    ff wcs 125 1.08
    ff_wcs_hot_high   ff wcs 125 1.32
}
set benches {sp_high sp_low noise p1db loop opened chain}

# input steps of the settled compression run
# The two lowest steps give the small-signal gain. The 2 dB steps from -16 to
# -4 dBm span the compression point, and skipping the steps between keeps the
# CPU time near seven minutes.
set settled_steps {-40 -38 -16 -14 -12 -10 -8 -6 -4}

proc say {text} {
    puts "crossings: $text"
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

# write scratch limits and configuration
# Both are written again from the locked limits and the sign-off configuration
# on every run, so that the record follows the project as it is.
proc write_configuration {} {
    global config limits crossings

    set text "# Scratch copy of the locked limits, with the crossing corners\n"
    append text "# make crossings writes this file again on every run.\n\n"
    append text [read_text signoff/antler_step.limits.toml]
    foreach {name process passives temp vdd} $crossings {
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\n"
        append text "vdd = $vdd\ntemp = $temp\n"
        append text "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n"
    }
    write_text $limits $text

    set source [read_text signoff/antler_step.toml]
    set include {include = "signoff/antler_step.limits.toml"}
    if {[string first $include $source] < 0} {
        error "signoff/antler_step.toml no longer includes the locked limits by that line"
    }
    set text "# Scratch configuration of the crossing corners\n"
    append text "# make crossings writes this file again on every run.\n\n"
    append text [string map [list $include "include = \"$limits\""] $source]
    append text "\n\[\[bench\]\]\nname = \"p1db_settled\"\n"
    append text "deck = \"records/crossings/p1db_settled.sp\"\nminutes = 10\n"
    write_text $config $text
}

# read rows of a configuration
# Only the keys that the record needs are read, one line each.
proc read_rows {paths} {
    set rows {}
    foreach path $paths {
        set row {}
        foreach line [split [read_text $path] "\n"] {
            set line [string trim $line]
            if {$line eq "\[\[spec\]\]"} {
                if {[dict size $row] > 0} {
                    lappend rows $row
                }
                set row {kind spec}
                continue
            }
            if {[string match {\[*} $line]} {
                if {[dict size $row] > 0} {
                    lappend rows $row
                }
                set row {}
                continue
            }
            if {[dict size $row] == 0} {
                continue
            }
            if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                if {[regexp {^"(.*)"$} $value -> inner]} {
                    set value $inner
                }
                dict set row $key $value
            }
        }
        if {[dict size $row] > 0} {
            lappend rows $row
        }
    }
    return $rows
}

# run one signoff sim and keep its output
proc simulate {log arguments} {
    global signoff config jobs commands
    set command [list $signoff sim $config {*}$arguments -j $jobs]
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
        say "signoff sim exited with an error or a missed row, see $log"
    }
    return $lines
}

# parse figure and row lines
# A figure line reads "BENCH CORNER temp=T vdd=V: name=value, ...", and a row
# line reads "row NAME, STATUS: VALUE UNIT (LIMIT) at CORNER temp=T vdd=V".
proc parse {lines} {
    set figures {}
    set rows {}
    foreach line $lines {
        if {[regexp {^row (\S+), ([^:]+): (.*) at (\S+)((?: \S+=\S+)*)(?:;.*)?$} $line -> name status value corner conditions]} {
            set key [list $name $corner [normalize $conditions]]
            dict set rows $key [list $status [lindex $value 0] $line]
        } elseif {[regexp {^(\S+) (\S+)((?: \S+=\S+)*): (.*)$} $line -> bench corner conditions values]} {
            foreach pair [split $values ","] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures [list $bench.$name $corner [normalize $conditions]] $value
                }
            }
        }
    }
    return [list $figures $rows]
}

# sort and round conditions
# The sign-off prints temperatures as -40.0, so names and numbers are written
# one way before they are compared.
proc normalize {conditions} {
    set pairs {}
    foreach pair [split [string trim $conditions]] {
        if {[regexp {^(\w+)=(\S+)$} $pair -> name value]} {
            if {[rf::is_number $value]} {
                set value [format %g $value]
            }
            lappend pairs $name=$value
        }
    }
    return [join [lsort $pairs] " "]
}

proc point {temp vdd} {
    return [normalize "temp=$temp vdd=$vdd"]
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

# read a figure as its least and greatest value
# A bench that prints one figure several times shows as "least..greatest".
proc bounds {value} {
    if {[rf::is_number $value]} {
        return [list $value $value]
    }
    if {[regexp {^([^.(]+(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?)\.\.([^(]+)} $value -> least greatest]
            && [rf::is_number $least] && [rf::is_number $greatest]} {
        return [list $least $greatest]
    }
    return ""
}

# judge one value against its row
proc margin {row value} {
    lassign [bounds $value] least greatest
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$least - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $greatest}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# pick the value that a one-sided row judges
proc worst {row value} {
    lassign [bounds $value] least greatest
    if {![dict exists $row max]} {
        return $least
    }
    if {![dict exists $row min]} {
        return $greatest
    }
    return $value
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

proc number {value} {
    set range [bounds $value]
    if {$range eq ""} {
        return $value
    }
    lassign $range least greatest
    if {$least == $greatest} {
        return [format %.4g $least]
    }
    return "[format %.4g $least] to [format %.4g $greatest]"
}

# read the 12 ns compression table
proc read_p1db_table {folder} {
    set tables [glob -nocomplain $folder/spec/p1db/*/p1db.txt]
    if {[llength $tables] != 1} {
        return {}
    }
    return [rf::read_table [lindex $tables 0] 2]
}

# estimate the settled output from three equally spaced windows
# A single exponential through the three points gives the final value.
# Where the steps do not shrink in one direction there is no estimate.
proc extrapolate {early middle late} {
    set first [expr {$middle - $early}]
    set second [expr {$late - $middle}]
    if {abs($second) < 2e-3} {
        return [list $late ""]
    }
    set ratio [expr {$second / $first}]
    if {$ratio <= 0 || $ratio >= 0.9} {
        return {"" ""}
    }
    set final [expr {$late + $second * $ratio / (1.0 - $ratio)}]
    set tau [expr {-0.5 / log($ratio)}]
    return [list $final $tau]
}

proc two_places {value} {
    if {[rf::is_number $value]} {
        return [format %.2f $value]
    }
    return $value
}

proc op1db_or_text {table} {
    if {[catch {rf::op1db $table} value]} {
        return "none ($value)"
    }
    return [format %.2f $value]
}

# run the compression script on the settled table
# Each run folder is handed to the script in turn, so that it checks every
# deck's corner, temperature and supply as it does in a sign-off run.
proc settled_op1db {table_path folders} {
    global env
    set figure "none (no run folder)"
    foreach folder $folders {
        set command [list env SIGNOFF_DIR=$folder SIGNOFF_PROCESS=ss SIGNOFF_TEMP=125 SIGNOFF_VDD=1.08 \
            tclsh scripts/p1db_figures.tcl [file normalize $table_path]]
        if {[catch {exec {*}$command 2>@1} output]} {
            return "none ([string trim $output])"
        }
        regexp {op1db_dbm = (\S+)} $output -> figure
    }
    return $figure
}

proc write_record {started cpu figures results} {
    global record crossings benches settled_steps build config limits signoff commands

    set rows [read_rows [list $limits signoff/antler_step.toml]]
    set own_rows [read_rows [list signoff/antler_step.toml]]
    set own_names {}
    foreach row $own_rows {
        if {[dict exists $row name]} {
            lappend own_names [dict get $row name]
        }
    }
    set judged {}
    set typical_only {}
    foreach row $rows {
        if {![dict exists $row figure] || [dict exists $row samples]} {
            continue
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $benches} {
            continue
        }
        if {[dict exists $row corners]} {
            lappend typical_only $row
        } else {
            lappend judged $row
        }
    }

    set commit [exec git rev-parse --short=12 HEAD]
    set changed [exec git status --porcelain -- circuits benches scripts signoff records/crossings]
    set version [lindex [exec $signoff --version] end]
    set date [clock format $started -format %Y-%m-%d -gmt 1]

    set text "# Crossing corners\n\n"
    append text "antler-step is signed off at three corners of process, supply and temperature. "
    append text "The slow corner puts ss transistors with wcs resistors, caps and HBTs at 125 C and 1.08 V, "
    append text "and the fast corner puts ff with bcs at -40 C and 1.32 V. "
    append text "The specification's ranges also allow the corners in between, and this record runs each bench once at those crossings, outside CI. "
    append text "Every figure comes from the drawn core as Magic extracts it, with the replica bias as its schematic, from `signoff sim` on a scratch configuration whose limits are the locked ones with the crossing corners added.\n\n"
    append text "The record was made on $date by `make crossings` on commit $commit (signoff $version)"
    if {$changed ne ""} {
        append text ", with uncommitted changes in [join [lsort -unique [lmap line [split $changed \n] {lindex $line end}]] {, }]"
    }
    append text ". records/crossings/crossings.tcl wrote this file, and its runs took [format %.0f [expr {$cpu / 60.0}]] CPU-minutes.\n\n"

    # corners
    append text "## Corners\n\n"
    append text "| Corner | MOS | Resistors, caps and HBTs | Temperature | Supply |\n|---|---|---|---|---|\n"
    foreach {name process passives temp vdd} $crossings {
        append text "| $name | $process | $passives | $temp C | $vdd V |\n"
    }
    append text "\nss_wcs_cold_low, ss_wcs_cold_high and ff_bcs_hot_low are the slow and fast corners at the other temperature end. "
    append text "CI already reaches them through the supply and temperature sweeps of most rows, and they are run here as corners of their own so that their figures can be compared. "
    append text "The sf and fs MOS corners are not run.\n\n"

    # commands
    append text "## Running\n\n"
    append text "You rerun the whole record with one command. It writes $limits and $config again from the locked limits and the sign-off configuration, runs every simulation from scratch and writes this file.\n\n"
    append text "```\nmake crossings          # JOBS=3 by default, one signoff sim at a time\n```\n\n"
    append text "It runs these commands, whose output and run folders are kept under $build/.\n\n```\n"
    foreach command $commands {
        append text "$command\n"
    }
    append text "```\n\n"

    # results matrix
    append text "## Rows at the crossings\n\n"
    append text "Each row of the specification and of the project whose bench runs here is judged at each crossing, at that corner's own temperature and supply. "
    append text "A value in bold misses its row.\n\n"
    set names [lmap {name process passives temp vdd} $crossings {set name}]
    append text "| Row | Limit | Unit | Least margin | [join $names { | }] |\n|---|---|---|---|[string repeat {---|} [llength $names]]\n"
    set misses {}
    set checks 0
    set met 0
    foreach row $judged {
        set row_name [dict get $row name]
        set label $row_name
        if {$row_name in $own_names} {
            append label " (own)"
        }
        if {[dict exists $row stretch]} {
            append label " (stretch)"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set cells {}
        set least ""
        foreach {name process passives temp vdd} $crossings {
            set key [list [dict get $row figure] $name [point $temp $vdd]]
            if {![dict exists $figures $key] || [bounds [dict get $figures $key]] eq ""} {
                lappend cells "no value"
                lappend misses [list $row_name $name "no value" [limit_text $row] "" $unit 2]
                continue
            }
            set value [dict get $figures $key]
            set short [margin $row $value]
            if {$least eq "" || $short < $least} {
                set least $short
            }
            if {![dict exists $row stretch]} {
                incr checks
            }
            if {$short < 0} {
                lappend cells "**[number [worst $row $value]]**"
                lappend misses [list $row_name $name $value [limit_text $row] $short $unit [dict exists $row stretch]]
            } else {
                lappend cells [number [worst $row $value]]
                if {![dict exists $row stretch]} {
                    incr met
                }
            }
        }
        append text "| $label | [limit_text $row] | $unit | [expr {$least eq "" ? "" : [number $least]}] | [join $cells { | }] |\n"
    }
    append text "\nOwn rows are the project's, from the sign-off configuration. The least margin is the distance to the nearer limit at the worst crossing, negative where a row missed. "
    set typical_names {}
    foreach row $typical_only {
        lappend typical_names [dict get $row name]
    }
    append text "The rows [join $typical_names {, }] are stated at the typical corner alone and are not judged here.\n\n"

    # misses
    set binding [lsearch -all -inline -index 6 -exact $misses 0]
    set stretch [lsearch -all -inline -index 6 -exact $misses 1]
    set missing [lsearch -all -inline -index 6 -exact $misses 2]
    append text "$met of $checks binding checks met. "
    if {[llength $binding] == 0 && [llength $missing] == 0} {
        append text "No binding row missed at any crossing.\n\n"
    } else {
        append text "These missed.\n\n| Row | Corner | Value | Limit | Short by |\n|---|---|---|---|---|\n"
        foreach miss [concat $binding $missing] {
            lassign $miss row_name corner value limit short unit
            set by [expr {$short eq "" ? "" : "[number [expr {-$short}]] $unit"}]
            append text "| $row_name | $corner | [number $value] | $limit | $by |\n"
        }
        append text "\n"
    }
    # compare with the verdicts of signoff sim
    # signoff prints one line a row for each run, at that run's worst corner.
    set disagree {}
    foreach row $judged {
        set row_name [dict get $row name]
        set signoff_missed 0
        dict for {key verdict} $results {
            if {[lindex $key 0] eq $row_name && [string match *missed* [lindex $verdict 0]]} {
                set signoff_missed 1
            }
        }
        set record_missed [expr {[llength [lsearch -all -index 0 -exact $misses $row_name]] > 0}]
        if {$signoff_missed != $record_missed} {
            lappend disagree $row_name
        }
    }
    if {[llength $disagree] == 0} {
        append text "The verdicts that signoff sim printed for each run agree with this table.\n\n"
    } else {
        append text "The verdicts that signoff sim printed differ from this table for [join $disagree {, }].\n\n"
    }

    if {[llength $stretch] > 0} {
        set pairs [lsort -unique [lmap miss $stretch {lindex $miss 0}]]
        set where [lsort -unique [lmap miss $stretch {lindex $miss 1}]]
        append text "The stretch rows [join $pairs { and }] missed at [join $where { and }], which gates nothing.\n\n"
    }

    # duplicate points
    set largest 0
    foreach {name corner temp vdd} {ss_wcs_cold_low slow -40 1.08 ss_wcs_cold_high slow -40 1.32 ff_bcs_hot_low fast 125 1.08} {
        foreach figure {chain.idd_ma chain.gain_high_db chain.gain_low_db chain.settle_us} {
            set a [list $figure $name [point $temp $vdd]]
            set b [list $figure $corner [point $temp $vdd]]
            if {[dict exists $figures $a] && [dict exists $figures $b]} {
                set largest [expr {max($largest, abs([dict get $figures $a] - [dict get $figures $b]))}]
            } else {
                set largest "missing"
                break
            }
        }
    }
    if {$largest eq "missing"} {
        append text "The chain figures of the three duplicate points could not all be compared with the slow and fast corners.\n\n"
    } else {
        if {$largest == 0} {
            set difference "are equal to"
        } else {
            set difference "differ by at most [number $largest] from"
        }
        append text "The chain figures of ss_wcs_cold_low, ss_wcs_cold_high and ff_bcs_hot_low $difference those of the slow and fast corners at the same temperature and supply, so the scratch corners load the same models as the locked ones.\n\n"
    }

    # supply current
    append text "## Supply current\n\n"
    append text "The chain bench's idd_ma is the current of the high-range instance, its supply and its choke together, at the end of the 40 us before the tone. "
    append text "The row idd holds it to 30 mA at tt, 1.2 V and 27 C alone.\n\n"
    set ends {-40 1.08 -40 1.32 125 1.08 125 1.32}
    append text "| Corner | 27 C, 1.2 V | -40 C, 1.08 V | -40 C, 1.32 V | 125 C, 1.08 V | 125 C, 1.32 V |\n|---|---|---|---|---|---|\n"
    set top_value ""
    set top_where ""
    foreach corner {tt slow fast} {
        set cells {}
        foreach {temp vdd} [concat {27 1.2} $ends] {
            set key [list chain.idd_ma $corner [point $temp $vdd]]
            if {[dict exists $figures $key]} {
                set value [dict get $figures $key]
                lappend cells [format %.2f $value]
                if {$top_value eq "" || $value > $top_value} {
                    set top_value $value
                    set top_where "$corner, $temp C and $vdd V"
                }
            } else {
                lappend cells [expr {$corner eq "tt" ? "no value" : ""}]
            }
        }
        append text "| $corner | [join $cells { | }] |\n"
    }
    append text "\nAll figures are in mA. "
    if {$top_value ne ""} {
        append text "The largest is [format %.2f $top_value] mA, at $top_where.\n\n"
    }
    append text "| Crossing | idd_ma |\n|---|---|\n"
    set cross_value ""
    set cross_where ""
    foreach {name process passives temp vdd} $crossings {
        set key [list chain.idd_ma $name [point $temp $vdd]]
        if {[dict exists $figures $key]} {
            set value [dict get $figures $key]
            append text "| $name | [format %.2f $value] |\n"
            if {$cross_value eq "" || $value > $cross_value} {
                set cross_value $value
                set cross_where $name
            }
        } else {
            append text "| $name | no value |\n"
        }
    }
    if {$cross_value ne ""} {
        append text "\nAt the crossings the largest is [format %.2f $cross_value] mA, at $cross_where.\n\n"
    }
    set cold_keys [list [list chain.idd_ma ss_bcs_cold_high [point -40 1.32]] \
        [list chain.idd_ma fast [point -40 1.32]] [list chain.idd_ma ff_wcs_cold_high [point -40 1.32]]]
    if {[llength [lmap key $cold_keys {expr {[dict exists $figures $key] ? 1 : [continue]}}]] == 3} {
        lassign [lmap key $cold_keys {format %.1f [dict get $figures $key]}] ss_bcs fast ff_wcs
        append text "The current follows the resistors and the temperature far more than the transistors. "
        append text "At -40 C and 1.32 V, ss_bcs_cold_high draws $ss_bcs mA and the fast corner $fast mA, while ff_wcs_cold_high draws $ff_wcs mA. "
        append text "Each servo holds Gm·R_T constant, and rsil falls both at bcs (6.02 against 7.0 ohm a square) and in the cold (3100 ppm/K in the kit's model), "
        append text "so at bcs and -40 C the servos ask for about 1.47 times the typical Gm. "
        append text "The specification states supply current at tt, 1.2 V and 27 C alone, so none of these figures misses a row, but the board's supply has to deliver the largest.\n\n"
    }

    # compression
    append text "## Compression with the bias settled\n\n"
    append text "The p1db bench steps the input by 2 dB and measures two periods after 8 ns of each 12 ns transient. "
    append text "The bias has not settled by then. The feedback and coupling caps move with the rectified current, and the 470 pF board block at RFIN charges through the 1.5 kohm gate feed. "
    append text "The p1db_settled deck (records/crossings/p1db_settled.sp) holds each input step for 2 us and measures two periods after 1, 1.5 and 2 us, one step a run. "
    append text "Both run at the slow corner, ss, wcs, 125 C and 1.08 V. "
    append text "scripts/p1db_figures.tcl computes the figure from the 2 us table, and the same compression procedure reads the other tables.\n\n"

    set short_table [read_p1db_table $build/p1db_slow]
    set short_by_pin {}
    foreach row $short_table {
        dict set short_by_pin [format %g [lindex $row 0]] [lindex $row 1]
    }
    set tables {early {} middle {} late {} final {}}
    set folders {}
    append text "| Input (dBm) | 12 ns | After 1 us | After 1.5 us | After 2 us | Settled estimate | Time constant (us) |\n|---|---|---|---|---|---|---|\n"
    set complete 1
    set taus {}
    foreach step $settled_steps {
        set key_point [normalize "pin_dbm=$step temp=125 vdd=1.08"]
        set values {}
        foreach name {pout_1us_dbm pout_1us5_dbm pout_dbm} {
            set key [list p1db_settled.$name slow $key_point]
            lappend values [expr {[dict exists $figures $key] ? [dict get $figures $key] : ""}]
        }
        lassign $values early middle late
        set short [expr {[dict exists $short_by_pin [format %g $step]] ? [dict get $short_by_pin [format %g $step]] : ""}]
        if {$early eq "" || $middle eq "" || $late eq ""} {
            set complete 0
            append text "| $step | [number $short] | no value | | | | |\n"
            continue
        }
        lassign [extrapolate $early $middle $late] final tau
        if {$final eq ""} {
            set complete 0
        }
        dict lappend tables early [list $step $early]
        dict lappend tables middle [list $step $middle]
        dict lappend tables late [list $step $late]
        dict lappend tables final [list $step $final]
        set cells [lmap value [list $short $early $middle $late $final] {
            expr {$value eq "" ? "none" : [format %.3f $value]}
        }]
        append text "| $step | [join $cells { | }] | [expr {$tau eq "" ? "" : [format %.2f $tau]}] |\n"
        if {$tau ne ""} {
            lappend taus $tau
        }
    }
    lappend folders {*}[lsort [glob -nocomplain -type d $build/p1db_settled/spec/p1db_settled/*]]

    set table_path $build/p1db_settled.txt
    set channel [open $table_path w]
    puts $channel "# pin_dbm pout_dbm"
    foreach row [dict get $tables late] {
        puts $channel [join $row " "]
    }
    close $channel
    set settled [settled_op1db $table_path $folders]
    set short_figure [expr {[dict exists $figures [list p1db.op1db_dbm slow [point 125 1.08]]] ? [dict get $figures [list p1db.op1db_dbm slow [point 125 1.08]]] : "no value"}]

    append text "\nOutput powers are in dBm. The settled estimate fits one exponential through the three windows of each step, and is an estimate, not a run.\n\n"
    append text "| Run at the slow corner | op1db_dbm |\n|---|---|\n"
    append text "| p1db bench, 12 ns | [two_places $short_figure] |\n"
    append text "| p1db_settled, after 1 us | [op1db_or_text [dict get $tables early]] |\n"
    append text "| p1db_settled, after 1.5 us | [op1db_or_text [dict get $tables middle]] |\n"
    append text "| p1db_settled, after 2 us | [two_places $settled] |\n"
    if {$complete} {
        append text "| Settled estimate | [op1db_or_text [dict get $tables final]] |\n"
    } else {
        append text "| Settled estimate | none, some steps do not settle as one exponential |\n"
    }
    set estimate [expr {$complete ? [op1db_or_text [dict get $tables final]] : ""}]
    if {[llength $taus] > 0 && [rf::is_number $settled] && [rf::is_number $short_figure]} {
        set taus [lsort -real $taus]
        set tau [lindex $taus [expr {[llength $taus] / 2}]]
        append text "\nNear the compression point the output still rises after 2 us, with a median time constant of [format %.2f $tau] us. "
        append text "That is about what the 1.5 kohm gate feed gives with the 470 pF board block and the 40.5 pF C_F1 on RFIN (0.77 us), and far longer than the 12 ns of the p1db bench. "
        append text "The figure after 2 us is [format %.2f [expr {$settled - $short_figure}]] dB above the 12 ns figure"
        if {[rf::is_number $estimate]} {
            append text ", and the settled estimate a further [format %.2f [expr {$estimate - $settled}]] dB"
        }
        if {$settled > $short_figure} {
            append text ". The 12 ns bench therefore reads the compression low, on the safe side of the row op1db_high, which asks for at least -8 dBm.\n"
        } else {
            append text ". The 12 ns bench therefore reads the compression high. The row op1db_high asks for at least -8 dBm.\n"
        }
    } else {
        append text "\nThe row op1db_high asks for at least -8 dBm.\n"
    }

    write_text $record $text
}

proc main {} {
    global build record crossings benches settled_steps config limits signoff

    set started [clock seconds]
    file delete -force $build
    file mkdir $build

    say "writing $limits and $config"
    write_configuration
    if {[catch {exec $signoff validate $config 2>@1} message]} {
        error "signoff validate refused $config: $message"
    }

    # run crossing corners, grouped by temperature and supply
    set groups {}
    foreach {name process passives temp vdd} $crossings {
        dict lappend groups [list $temp $vdd] $name
    }
    set figures {}
    set results {}
    set index 0
    dict for {point names} $groups {
        lassign $point temp vdd
        incr index
        say "crossings group $index of [dict size $groups]: [join $names {, }] at $temp C and $vdd V"
        set lines [simulate $build/crossings_$index.log [list {*}$benches \
            --corner [join $names ,] --samples 0 --at temp=$temp --at vdd=$vdd \
            --out $build/crossings_$index]]
        lassign [parse $lines] found judged
        set figures [dict merge $figures $found]
        set results [dict merge $results $judged]
    }

    # run supply current at tt, slow and fast
    say "supply current at tt, slow and fast"
    set lines [simulate $build/supply_ends.log [list chain --corner tt,slow,fast --samples 0 \
        --at temp=-40,125 --at vdd=1.08,1.32 --out $build/supply_ends]]
    lassign [parse $lines] found judged
    set figures [dict merge $figures $found]
    set lines [simulate $build/supply_typical.log [list chain --corner tt --samples 0 \
        --at temp=27 --at vdd=1.2 --out $build/supply_typical]]
    lassign [parse $lines] found judged
    set figures [dict merge $figures $found]

    # run compression over 12 ns and with the bias settled
    say "compression at the slow corner, 12 ns and settled"
    set lines [simulate $build/p1db_slow.log [list p1db --corner slow --samples 0 \
        --at temp=125 --at vdd=1.08 --out $build/p1db_slow]]
    lassign [parse $lines] found judged
    set figures [dict merge $figures $found]
    set lines [simulate $build/p1db_settled.log [list p1db_settled --corner slow --samples 0 \
        --at temp=125 --at vdd=1.08 --at pin_dbm=[join $settled_steps ,] --out $build/p1db_settled]]
    lassign [parse $lines] found judged
    set figures [dict merge $figures $found]

    set cpu [cpu_seconds]
    say "writing $record"
    write_record $started $cpu $figures $results
    say "done in [expr {[clock seconds] - $started}] s, [format %.0f $cpu] s of CPU"
}

main
