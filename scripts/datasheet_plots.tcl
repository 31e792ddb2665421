# Datasheet plots

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts rf.tcl]

proc setting {name fallback} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $fallback
}

set signoff [setting SIGNOFF signoff]
set python [setting PYTHON_EXE python3]
set gnuplot [setting GNUPLOT gnuplot]
set build build/datasheet
set config $build/datasheet.toml
set layout build/layout/antler_core.gds
set captions doc/plots/captions.md
set corners {tt slow fast}
set largest_image 100000

# benches of the datasheet runs
# The sign-off benches are listed again under names that no row uses, so that
# signoff sim runs each corner at its own supply and temperature alone. Their
# decks and post scripts are the sign-off ones.
set benches {
    datasheet_sp_high benches/sp_high.sp  {tclsh scripts/sp_figures.tcl sp.s2p}
    datasheet_sp_low  benches/sp_low.sp   {tclsh scripts/sp_figures.tcl sp.s2p}
    datasheet_p1db    benches/p1db.sp     {tclsh scripts/p1db_figures.tcl p1db.txt}
    noise_sweep       benches/noise_sweep.sp {tclsh scripts/nf_figures.tcl noise.nf}
}

# line styles of the corners
set colours {tt "#1f4e9c" slow "#c0392b" fast "#1e8449"}

proc say {text} {
    puts "datasheet: $text"
    flush stdout
}

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# check tools and the drawn core
proc check_inputs {} {
    global signoff python gnuplot layout
    foreach tool [list $signoff $gnuplot tclsh] {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {[catch {exec $python -c "import klayout.lay" 2>@1} message]} {
        error "$python cannot import klayout.lay: $message"
    }
    if {![file exists $layout]} {
        error "$layout is missing, run make layout first"
    }
}

# name the run by date and commit
proc describe_run {} {
    global signoff
    set commit [exec git rev-parse --short HEAD]
    set changed [exec git status --porcelain -- benches circuits layout scripts signoff Makefile]
    set run [dict create \
        date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
        commit $commit \
        changed [expr {$changed ne ""}] \
        version [lindex [exec $signoff --version] end]]
    set name "run of [dict get $run date] on commit $commit"
    if {[dict get $run changed]} {
        append name " with local changes"
    }
    dict set run name $name
    return $run
}

# write scratch configuration
# It is the sign-off configuration, which includes the locked limits and so
# the locked corners and extracts the core with its wiring resistance, with
# the datasheet benches added. The compression sweeps take several times
# longer than a sign-off run, hence the longer time-outs. It is written again
# on every run, so that it follows the project as it is.
proc write_configuration {} {
    global config benches signoff
    set source [read_text signoff/antler_step.toml]
    if {[string first {include = "signoff/antler_step.limits.toml"} $source] < 0} {
        error "signoff/antler_step.toml no longer includes the locked limits"
    }
    set layout {layout = "build/layout/antler_core.gds"}
    if {[string first $layout $source] < 0} {
        error "signoff/antler_step.toml no longer names the core's layout by '$layout'"
    }
    if {![regexp "$layout\\s+schematic = \[^\\n\]*\\s+parasitics = \"rc\"" $source]} {
        error "signoff/antler_step.toml no longer extracts the core with its wiring resistance"
    }
    set text "# Scratch configuration of the datasheet runs\n"
    append text "# scripts/datasheet_plots.tcl writes this file again on every run.\n\n"
    append text "patience = 8\n\n"
    append text $source
    foreach {name deck post} $benches {
        append text "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\npost = \"$post\"\n"
    }
    write_text $config $text
    if {[catch {exec $signoff validate $config 2>@1} message]} {
        error "signoff validate refused $config: $message"
    }
}

# run one corner
# Each signoff sim runs two simulations at a time, and the corners run one
# after the other.
proc simulate {corner} {
    global signoff config build benches
    set names [lmap {name deck post} $benches {set name}]
    set folder $build/$corner
    set command [list $signoff sim $config {*}$names --corner $corner --samples 0 --out $folder -j 2]
    say [join $command]
    set started [clock seconds]
    set log $build/$corner.log
    set status [catch {exec {*}$command > $log 2>@1} message]
    if {$status} {
        set lines [split [string trim [read_text $log]] "\n"]
        error "signoff sim failed at $corner, see $log:\n[join [lrange $lines end-4 end] \n]"
    }
    set figures [read_log $corner]
    say "$corner done in [expr {[clock seconds] - $started}] s"
    return $figures
}

# read the figures that signoff sim printed
proc read_log {corner} {
    global build benches
    set names [lmap {name deck post} $benches {set name}]
    set log $build/$corner.log
    set lines [split [read_text $log] "\n"]

    # check the core came from its layout
    set cells ""
    foreach line $lines {
        regexp {^Not a sign-off\. Schematic of ([^;]*);} $line -> cells
    }
    if {$cells eq "" || [lsearch -exact [split [string map {" " ""} $cells] ,] antler_core] >= 0} {
        error "signoff sim at $corner did not report the extracted core, see $log"
    }

    # collect figure lines
    set figures {}
    foreach name $names {
        set found 0
        foreach line $lines {
            if {[regexp "^$name $corner: (.*)\$" $line -> values]} {
                foreach pair [split $values ,] {
                    if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value] || ![rf::is_number $value]} {
                        error "$log: unreadable figure \"$pair\" of $name"
                    }
                    dict set figures $name.$figure $value
                }
                set found 1
            }
        }
        if {!$found} {
            error "$log: no figures from $name at $corner"
        }
    }
    return $figures
}

# find one run folder
proc run_folder {corner bench} {
    global build
    set folder $build/$corner/spec/$bench/$corner
    if {![file isdirectory $folder]} {
        error "run folder $folder is missing"
    }
    return $folder
}

# read the corner's conditions from its deck
proc conditions {corner} {
    set text [read_text [run_folder $corner datasheet_sp_high]/run.sp]
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp]
            || ![regexp -line {^\.param vdd=(\S+)\s*$} $text -> vdd]
            || ![regexp -line {cornerMOSlv\.lib mos_(\w+)\s*$} $text -> process]
            || ![regexp -line {cornerRES\.lib res_(\w+)\s*$} $text -> passives]} {
        error "cannot read the corner of [run_folder $corner datasheet_sp_high]/run.sp"
    }
    return [dict create temp [format %g $temp] vdd [format %g $vdd] process $process passives $passives]
}

proc label {corner} {
    global conditions
    set point [dict get $conditions $corner]
    return "$corner ([dict get $point temp] C, [dict get $point vdd] V)"
}

# read results of one corner
proc read_corner {corner} {
    global build
    set result {}
    foreach range {high low} {
        set path [run_folder $corner datasheet_sp_$range]/sp.s2p
        set data [rf::read_s2p $path]
        dict set result $range s2p $data
        dict set result $range s21_db [rf::s21_db $data 100e6]
        dict set result $range bw_ghz [expr {[rf::bandwidth $data 100e6] / 1e9}]
        dict set result $range s11_db [rf::worst_match $data s11 100e6 2e9]
        dict set result $range s22_db [rf::worst_match $data s22 100e6 2e9]

        # gain below and across the band
        set gains [rf::db_list [dict get $data s21]]
        foreach freq {10e6 50e6 1e9 2e9} name {at_10mhz at_50mhz at_1ghz at_2ghz} {
            dict set result $range $name [rf::s21_db $data $freq]
        }
        foreach {name f1 f2} {band 100e6 1e9 wide 100e6 2e9} {
            dict set result $range ${name}_min [rf::band_extreme [dict get $data freq] $gains $f1 $f2 min]
            dict set result $range ${name}_max [rf::band_extreme [dict get $data freq] $gains $f1 $f2 max]
        }
    }

    # noise figure at each frequency
    set path [run_folder $corner noise_sweep]/noise.nf
    set table [rf::read_table $path 4]
    set freqs {}
    set values {}
    foreach row $table {
        lassign $row freq sout gain rs
        if {[llength $freqs] > 0 && $freq <= [lindex $freqs end]} {
            error "$path: frequency $freq Hz does not increase"
        }
        lappend freqs $freq
        lappend values [rf::noise_figure $sout $gain $rs]
    }
    if {[llength $freqs] < 2} {
        error "$path: fewer than 2 frequencies"
    }
    dict set result noise freqs $freqs
    dict set result noise values $values
    dict set result noise at_1ghz [rf::interpolate $freqs $values 1e9]
    dict set result noise least [rf::band_extreme $freqs $values 100e6 3e9 min]
    dict set result noise greatest [rf::band_extreme $freqs $values 100e6 3e9 max]

    # compression table
    set path [run_folder $corner datasheet_p1db]/p1db.txt
    set table [rf::read_table $path 2]
    dict set result p1db table $table
    dict set result p1db op1db [rf::op1db $table]
    return $result
}

# input power at which the plotted curve reaches an output power
# rf::op1db interpolates the gain linearly between steps, so the compression
# point lies on the straight segments that the plot draws.
proc input_at {table pout} {
    foreach previous [lrange $table 0 end-1] next [lrange $table 1 end] {
        lassign $previous pa ya
        lassign $next pb yb
        if {($ya - $pout) * ($yb - $pout) <= 0 && $ya != $yb} {
            return [expr {$pa + ($pout - $ya) / ($yb - $ya) * ($pb - $pa)}]
        }
    }
    error "output power $pout dBm is not on the compression curve"
}

# write plot data
proc write_data {results} {
    global build corners
    foreach corner $corners {
        foreach range {high low} {
            set data [dict get $results $corner $range s2p]
            set text "# freq_ghz s21_db s11_db s22_db\n"
            foreach freq [dict get $data freq] s21 [rf::db_list [dict get $data s21]] \
                    s11 [rf::db_list [dict get $data s11]] s22 [rf::db_list [dict get $data s22]] {
                append text [format "%.6g %.5f %.5f %.5f\n" [expr {$freq / 1e9}] $s21 $s11 $s22]
            }
            write_text $build/plot/sp_${range}_$corner.dat $text
        }

        set text "# freq_ghz nf_db\n"
        foreach freq [dict get $results $corner noise freqs] value [dict get $results $corner noise values] {
            append text [format "%.6g %.5f\n" [expr {$freq / 1e9}] $value]
        }
        write_text $build/plot/nf_$corner.dat $text

        set table [dict get $results $corner p1db table]
        set text "# pin_dbm pout_dbm\n"
        foreach row $table {
            append text [format "%g %.5f\n" {*}$row]
        }
        write_text $build/plot/p1db_$corner.dat $text
        set op1db [dict get $results $corner p1db op1db]
        write_text $build/plot/op1db_$corner.dat [format "%.5f %.5f\n" [input_at $table $op1db] $op1db]
    }
}

proc quoted {text} {
    return "\"[string map {\" \\\"} $text]\""
}

# run gnuplot and show its warnings
proc run_gnuplot {script} {
    global gnuplot
    say "gnuplot $script"
    set output [exec $gnuplot $script 2>@1]
    foreach line [split $output "\n"] {
        if {[string trim $line] ne ""} {
            say "gnuplot: $line"
        }
    }
}

# start one plot
proc begin_plot {output height title} {
    set text "\nreset\nset terminal pngcairo size 760,$height font \"sans,10\" noenhanced\n"
    append text "set output \"$output\"\nset grid lc rgb \"#d8d8d8\"\nset key box opaque samplen 3\n"
    if {$title ne ""} {
        append text "set title [quoted $title]\n"
    }
    return $text
}

# curve of one range and corner
proc curve {path column range corner} {
    global colours
    set dash [expr {$range eq "high" ? 1 : 2}]
    return "\"$path\" using 1:$column with lines lw 2 dt $dash lc rgb \"[dict get $colours $corner]\" title [quoted "$range, [label $corner]"]"
}

# write and run the gnuplot script
proc plot {results run} {
    global build corners colours
    set subtitle "extracted core, [dict get $run name]"
    set data $build/plot
    set text "# written by scripts/datasheet_plots.tcl\n"

    # gain
    append text [begin_plot doc/s21.png 540 "antler-step |S21|, both ranges\\n$subtitle"]
    append text "set logscale x\nset xrange \[0.01:10\]\nset yrange \[-10:25\]\nset key bottom left\n"
    append text "set xlabel \"Frequency (GHz)\"\nset ylabel \"|S21| (dB)\"\n"
    set curves {}
    foreach range {high low} {
        foreach corner $corners {
            lappend curves [curve $data/sp_${range}_$corner.dat 2 $range $corner]
        }
    }
    append text "plot [join $curves ", "]\n"

    # match, with the key in the upper panel only
    append text [begin_plot doc/match.png 680 ""]
    append text "set multiplot layout 2,1 title [quoted "antler-step input and output match, both ranges\\n$subtitle"]\n"
    append text "set logscale x\nset xrange \[0.01:10\]\nset yrange \[-45:0\]\nset key bottom right maxrows 4\n"
    append text "set arrow 1 from 0.1,-10 to 2,-10 nohead lw 2 dt 3 lc rgb \"black\"\n"
    foreach key {s11 s22} column {3 4} {
        set curves {}
        foreach range {high low} {
            foreach corner $corners {
                lappend curves [curve $data/sp_${range}_$corner.dat $column $range $corner]
            }
        }
        lappend curves "NaN with lines lw 2 dt 3 lc rgb \"black\" title \"-10 dB, 0.1 to 2 GHz\""
        append text "set xlabel \"Frequency (GHz)\"\nset ylabel \"|[string toupper $key]| (dB)\"\n"
        append text "plot [join $curves ", "]\nunset key\n"
    }
    append text "unset multiplot\n"

    # compression
    append text [begin_plot doc/compression.png 540 "antler-step output power at 500 MHz, high range\\n$subtitle"]
    append text "set xrange \[-42:0\]\nset yrange \[-32:8\]\nset key top left\n"
    append text "set xlabel \"Available input power (dBm)\"\nset ylabel \"Output power (dBm)\"\n"
    set curves {}
    foreach corner $corners {
        set colour [dict get $colours $corner]
        set op1db [format %.2f [dict get $results $corner p1db op1db]]
        lappend curves "\"$data/p1db_$corner.dat\" using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb \"$colour\" title [quoted "[label $corner], OP1dB $op1db dBm"]"
        lappend curves "\"$data/op1db_$corner.dat\" using 1:2 with points pt 6 ps 2.5 lw 2 lc rgb \"$colour\" notitle"
    }
    append text "plot [join $curves ", "]\n"

    # noise figure
    append text [begin_plot doc/noise.png 540 "antler-step noise figure, high range\\n$subtitle"]
    append text "set logscale x\nset xrange \[0.1:3\]\nset yrange \[3:8\]\nset xtics (0.1, 0.2, 0.5, 1, 2, 3)\nset key top left\n"
    append text "set xlabel \"Frequency (GHz)\"\nset ylabel \"Noise figure (dB)\"\n"
    set curves {}
    foreach corner $corners {
        lappend curves "\"$data/nf_$corner.dat\" using 1:2 with lines lw 2 lc rgb \"[dict get $colours $corner]\" title [quoted [label $corner]]"
    }
    append text "plot [join $curves ", "]\n"

    write_text $build/plots.gp $text
    run_gnuplot $build/plots.gp
}

# render the drawn core and frame it
proc plot_layout {run} {
    global build python layout gnuplot
    set raw $build/plot/layout_raw.png
    set output [exec $python scripts/layout_image.py $layout $raw 700 2>@1]
    set layers {}
    foreach line [split $output "\n"] {
        if {[regexp {^box = (\S+) (\S+) (\S+) (\S+)$} $line -> left bottom right top]} {
            continue
        }
        if {[regexp {^pixels = (\d+) (\d+)$} $line -> width height]} {
            continue
        }
        if {[regexp {^layer = (\S+) (#[0-9a-f]{6}) (fill|outline)$} $line -> name colour style]} {
            lappend layers [list $name $colour $style]
            continue
        }
        error "layout_image.py: unexpected line \"$line\""
    }
    if {![info exists top] || ![info exists height] || [llength $layers] == 0} {
        error "layout_image.py did not report the box, the image size and the layers"
    }

    set step [expr {($right - $left) / $width}]
    set size [format "%.1f x %.1f um" [expr {$right - $left}] [expr {$top - $bottom}]]
    set text "# written by scripts/datasheet_plots.tcl\n"
    append text "set terminal pngcairo size 860,720 font \"sans,10\" noenhanced\nset output \"doc/layout.png\"\n"
    append text "set title [quoted "antler_core as drawn, $size\\nlayout/antler_core.tcl through make layout, [dict get $run name]"]\n"
    append text "set size ratio -1\nset xrange \[$left:$right\]\nset yrange \[$bottom:$top\]\n"
    append text "set xlabel \"x (um)\"\nset ylabel \"y (um)\"\nset key outside right top\nset style fill solid 1.0 border\n"
    set curves [list "\"$raw\" binary filetype=png dx=$step dy=$step origin=($left,$bottom) with rgbimage notitle"]
    foreach layer [lreverse $layers] {
        lassign $layer name colour style
        if {$style eq "fill"} {
            lappend curves "keyentry with boxes fc rgb \"$colour\" title \"$name\""
        } else {
            lappend curves "keyentry with boxes fs empty lw 2 lc rgb \"$colour\" title \"$name (outline)\""
        }
    }
    append text "plot [join $curves ", "]\n"
    write_text $build/layout.gp $text
    run_gnuplot $build/layout.gp
}

# check image sizes
proc check_images {} {
    global largest_image
    set sizes {}
    foreach name {s21 match compression noise layout} {
        set path doc/$name.png
        if {![file exists $path]} {
            error "$path was not written"
        }
        set size [file size $path]
        if {$size > $largest_image} {
            error "$path is $size bytes, above $largest_image"
        }
        lappend sizes $path $size
    }
    return $sizes
}

proc two {value} {
    return [format %.2f $value]
}

# join items as "a, b and c"
proc series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# least and greatest of one figure over the corners
proc least {results path} {
    global corners
    return [tcl::mathfunc::min {*}[lmap corner $corners {dict get $results $corner {*}$path}]]
}

proc greatest {results path} {
    global corners
    return [tcl::mathfunc::max {*}[lmap corner $corners {dict get $results $corner {*}$path}]]
}

# count the core's MIM from its schematic
proc core_mim_units {} {
    set area 0.0
    foreach name {antler_core in_stage range_net out_stage} {
        foreach line [split [read_text circuits/$name.sp] \n] {
            if {[regexp {^X\S+\s.*\scap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> w l]} {
                set area [expr {$area + $w * $l}]
            } elseif {[regexp {cap_cmim} $line] && ![regexp {^\s*\*} $line]} {
                error "circuits/$name.sp: can't read the MIM size in \"$line\""
            }
        }
    }
    return [expr {$area / 900.0}]
}

# one figure at each corner, as "1.00 dB at tt, ..."
proc at_corners {results path unit} {
    global corners
    return [series [lmap corner $corners {expr {"[two [dict get $results $corner {*}$path]] $unit at $corner"}}]]
}

# write the captions
proc write_captions {results run} {
    global captions corners conditions
    set points {}
    foreach corner $corners {
        set point [dict get $conditions $corner]
        lappend points "$corner ([dict get $point process] transistors, [dict get $point passives] passives) at [dict get $point vdd] V and [dict get $point temp] C"
    }
    set where [series $points]
    set source "from `signoff sim` (signoff [dict get $run version]), [dict get $run name], on the core that Magic extracts from the drawn layout with its wiring resistance, with the replica bias as its schematic"

    set text "<!-- Generated by scripts/datasheet_plots.tcl (make datasheet). Edits are lost on the next run. -->\n\n"
    append text "# Datasheet plot captions\n\n"
    append text "You can copy each caption below with the plot named in its heading. Every curve comes from one run at each corner, at the corner's own supply and temperature: $where.\n\n"

    append text "## doc/s21.png\n\n"
    append text "|S21| from 10 MHz to 10 GHz in the high range (solid) and the low range (dashed) at the tt, slow and fast corners, $source. "
    append text "The -3 dB bandwidth against S21 at 100 MHz is [at_corners $results {high bw_ghz} GHz] in the high range, "
    append text "and [at_corners $results {low bw_ghz} GHz] in the low range. "
    set top_gain ""
    foreach corner $corners {
        foreach range {high low} {
            set gain [rf::s21_db [dict get $results $corner $range s2p] 10e6]
            if {$top_gain eq "" || $gain > $top_gain} {
                set top_gain $gain
                set top_where "in the $range range at $corner"
            }
        }
    }
    append text "From 100 MHz to 1 GHz the high range stays between [two [least $results {high band_min}]] and [two [greatest $results {high band_max}]] dB, and the low range between [two [least $results {low band_min}]] and [two [greatest $results {low band_max}]] dB. "
    append text "Below 100 MHz the feedback caps open and the gain rises, to [two $top_gain] dB at 10 MHz $top_where.\n\n"

    append text "## doc/match.png\n\n"
    append text "|S11| (top) and |S22| (bottom) from 10 MHz to 10 GHz in both ranges at the tt, slow and fast corners, $source. "
    append text "The dotted line marks the -10 dB limit from 100 MHz to 2 GHz. "
    set worst_in [tcl::mathfunc::max {*}[lmap corner $corners {expr {max([dict get $results $corner high s11_db], [dict get $results $corner low s11_db])}}]]
    set worst_out [tcl::mathfunc::max {*}[lmap corner $corners {expr {max([dict get $results $corner high s22_db], [dict get $results $corner low s22_db])}}]]
    append text "Over that band the worst |S11| is [two $worst_in] dB and the worst |S22| [two $worst_out] dB.\n\n"

    append text "## doc/compression.png\n\n"
    append text "Output power against available input power at 500 MHz in the high range at the tt, slow and fast corners, $source. "
    append text "Each level is a 12 ns transient measured over its last two periods, and the circles mark the output 1 dB compression points: "
    append text "[at_corners $results {p1db op1db} dBm]. "
    append text "The bias has not settled after 12 ns, so the bench reads the compression point low.\n\n"

    append text "## doc/noise.png\n\n"
    append text "Noise figure from 100 MHz to 3 GHz in the high range at the tt, slow and fast corners, $source. "
    append text "The port resistors are noiseless in the simulation, and the source's share is added at 290 K. At 1 GHz the noise figure is "
    append text "[at_corners $results {noise at_1ghz} dB], and from 100 MHz to 3 GHz it stays between [two [tcl::mathfunc::min {*}[lmap corner $corners {dict get $results $corner noise least}]]] and [two [tcl::mathfunc::max {*}[lmap corner $corners {dict get $results $corner noise greatest}]]] dB.\n\n"

    append text "## doc/layout.png\n\n"
    append text "The drawn core (both stages, the range network and C_C), as layout/antler_core.tcl draws it through make layout, [dict get $run name]. "
    append text "Its [format %.1f [core_mim_units]] MIM units of 30 x 30 um frame the spine of transistors and resistors. Vias, contacts and implants are not shown.\n\n"

    append text "## Figures\n\n"
    append text "| Figure | Unit | [join $corners { | }] |\n|---|---|[string repeat {---|} [llength $corners]]\n"
    foreach {label unit path} {
        "High-range S21 at 10 MHz" dB {high at_10mhz}
        "High-range S21 at 50 MHz" dB {high at_50mhz}
        "High-range S21 at 100 MHz" dB {high s21_db}
        "High-range S21 at 1 GHz" dB {high at_1ghz}
        "High-range S21 at 2 GHz" dB {high at_2ghz}
        "High-range least S21, 100 MHz to 2 GHz" dB {high wide_min}
        "High-range greatest S21, 100 MHz to 2 GHz" dB {high wide_max}
        "Low-range S21 at 10 MHz" dB {low at_10mhz}
        "Low-range S21 at 50 MHz" dB {low at_50mhz}
        "Low-range S21 at 100 MHz" dB {low s21_db}
        "Low-range S21 at 1 GHz" dB {low at_1ghz}
        "Low-range S21 at 2 GHz" dB {low at_2ghz}
        "Low-range least S21, 100 MHz to 2 GHz" dB {low wide_min}
        "Low-range greatest S21, 100 MHz to 2 GHz" dB {low wide_max}
        "High-range -3 dB bandwidth" GHz {high bw_ghz}
        "Low-range -3 dB bandwidth" GHz {low bw_ghz}
        "High-range worst S11, 100 MHz to 2 GHz" dB {high s11_db}
        "High-range worst S22, 100 MHz to 2 GHz" dB {high s22_db}
        "Low-range worst S11, 100 MHz to 2 GHz" dB {low s11_db}
        "Low-range worst S22, 100 MHz to 2 GHz" dB {low s22_db}
        "Noise figure at 1 GHz" dB {noise at_1ghz}
        "Least noise figure, 100 MHz to 3 GHz" dB {noise least}
        "Greatest noise figure, 100 MHz to 3 GHz" dB {noise greatest}
        "Output 1 dB compression at 500 MHz" dBm {p1db op1db}
    } {
        set cells [lmap corner $corners {two [dict get $results $corner {*}$path]}]
        append text "| $label | $unit | [join $cells { | }] |\n"
    }
    write_text $captions $text
}

proc main {} {
    global build corners conditions benches
    set started [clock seconds]
    check_inputs
    set run [describe_run]
    say [dict get $run name]

    file delete -force $build
    file mkdir $build/plot
    say "writing $build/datasheet.toml"
    write_configuration

    # run corners
    set printed {}
    foreach corner $corners {
        dict set printed $corner [simulate $corner]
    }

    # read runs
    set conditions {}
    set results {}
    foreach corner $corners {
        dict set conditions $corner [conditions $corner]
        dict set results $corner [read_corner $corner]
    }

    # cross-check against the post scripts
    # The figures read here must equal those that the sign-off scripts printed
    # from the same files, to the printed digits.
    foreach corner $corners {
        foreach {key path} {
            datasheet_sp_high.s21_db {high s21_db} datasheet_sp_high.bw_ghz {high bw_ghz}
            datasheet_sp_low.s21_db {low s21_db} datasheet_sp_low.bw_ghz {low bw_ghz}
            datasheet_p1db.op1db_dbm {p1db op1db} noise_sweep.nf_db {noise at_1ghz}
        } {
            set printed_value [dict get $printed $corner $key]
            set value [dict get $results $corner {*}$path]
            if {abs($value - $printed_value) > 1e-3 * max(1.0, abs($printed_value))} {
                error "$key at $corner reads $value here but signoff sim printed $printed_value"
            }
        }
    }

    say "writing plots"
    write_data $results
    plot $results $run
    plot_layout $run
    set sizes [check_images]
    write_captions $results $run

    foreach {path size} $sizes {
        say "$path [format %.1f [expr {$size / 1024.0}]] kB"
    }
    foreach corner $corners {
        set parts {}
        foreach {name path} {
            s21_high {high s21_db} bw_high {high bw_ghz} s21_low {low s21_db} bw_low {low bw_ghz}
            nf_1ghz {noise at_1ghz} nf_least {noise least} nf_greatest {noise greatest} op1db {p1db op1db}
        } {
            lappend parts "$name=[format %.3f [dict get $results $corner {*}$path]]"
        }
        say "[label $corner]: [join $parts {, }]"
    }
    say "wrote [file join doc plots captions.md], done in [expr {[clock seconds] - $started}] s"
}

if {[catch {main} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
