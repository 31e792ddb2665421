# Overload recovery figures

source [file join [file dirname [info script]] rf.tcl]

set columns {time source output rfin fbg fbd fsw drain gate2 vg1 idd}
set bias_nodes {rfin fbg fbd fsw drain gate2 vg1}

# read window list
# Each row reads "KIND START STOP FREQUENCY AFTER", times in seconds.
proc read_windows {path} {
    set windows {}
    set number 0
    foreach line [rf::read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "$path:$number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields kind start stop frequency after
        if {$kind ni {reference burst after}} {
            error "$path:$number: unknown window kind \"$kind\""
        }
        foreach value [list $start $stop $frequency $after] {
            if {![rf::is_number $value]} {
                error "$path:$number: \"$value\" is not a number"
            }
        }
        lappend windows [dict create kind $kind start $start stop $stop frequency $frequency after $after]
    }
    foreach kind {reference burst} {
        set found [llength [lsearch -all -index 1 -exact $windows $kind]]
        if {$found != 1} {
            error "$path: expected one $kind window, found $found"
        }
    }
    if {[llength [lsearch -all -index 1 -exact $windows after]] == 0} {
        error "$path: no window after the burst"
    }
    return $windows
}

proc column {name} {
    global columns
    return [lsearch -exact $columns $name]
}

proc millivolts {value} {
    return [format %.3f [expr {$value * 1e3}]]
}

# name a window by its time after the burst
proc label {window} {
    set kind [dict get $window kind]
    if {$kind ne "after"} {
        return [expr {$kind eq "reference" ? "ref" : "burst"}]
    }
    return "[expr {round([dict get $window after] / 1e-9)}]ns"
}

proc main {arguments} {
    global columns bias_nodes
    if {[llength $arguments] != 2} {
        error "usage: overload_figures.tcl WAVEFORMS WINDOWS"
    }
    rf::check_run
    lassign [lmap path $arguments {rf::resolve_path $path}] waveform_path window_path
    puts stderr "overload_figures: reading $waveform_path and $window_path"
    set windows [read_windows $window_path]
    set rows [rf::read_table $waveform_path [llength $columns]]
    set figures {}

    # take reference gain
    # The source column is the EMF, so twice the output over it is the
    # transducer gain between 50 ohm ports.
    set reference [lindex $windows [lsearch -index 1 -exact $windows reference]]
    dict with reference {
        set gain_ref [expr {[rf::tone_gain_db $rows [column source] [column output] $frequency $start $stop] + 20.0 * log10(2.0)}]
    }
    lappend figures gain_ref_db [format %.6f $gain_ref]

    # check bias settled before the reference
    # A failed operating point becomes a transient one and leaves the loops
    # moving, which would read as a recovery that never was.
    set first [lindex $rows 0]
    foreach node {rfin drain gate2 vg1} {
        set settled [dict with reference {rf::window_mean $rows [column $node] $start $stop}]
        set drift [expr {$settled - [lindex $first [column $node]]}]
        if {abs($drift) > 2e-3} {
            error "$node moved [millivolts $drift] mV between time 0 and the reference window, so the bias had not settled"
        }
    }

    # take gain error after the burst
    foreach window $windows {
        if {[dict get $window kind] ne "after"} {
            continue
        }
        dict with window {
            set gain [expr {[rf::tone_gain_db $rows [column source] [column output] $frequency $start $stop] + 20.0 * log10(2.0)}]
        }
        lappend figures error_[label $window]_db [format %.6f [expr {$gain - $gain_ref}]]
    }

    # take supply current and bias in each window
    foreach window $windows {
        set name [label $window]
        if {$name in {ref burst}} {
            set current [dict with window {rf::window_mean $rows [column idd] $start $stop}]
            lappend figures idd_${name}_ma [format %.4f [expr {$current * 1e3}]]
        }
        foreach node $bias_nodes {
            set level [dict with window {rf::window_mean $rows [column $node] $start $stop}]
            lappend figures ${node}_${name}_mv [millivolts $level]
        }
    }

    # take lowest swing of the low-range leg in the burst
    set burst [lindex $windows [lsearch -index 1 -exact $windows burst]]
    foreach node {fbg fbd fsw} {
        set lowest [dict with burst {rf::window_min $rows [column $node] $start $stop}]
        lappend figures ${node}_burst_min_mv [millivolts $lowest]
    }

    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "overload_figures: $message"
    exit 1
}
