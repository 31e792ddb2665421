# Antenna check

namespace eval antenna {}

proc antenna::say {message} {
    puts stderr "antenna: $message"
}

# Count the violations of each rule in a KLayout report database
# Without an XML parser at hand, the report is read by its tags, and any
# part of it that is not where KLayout writes it makes the report unreadable.
proc antenna::count {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # check the frame
    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>} $text]} {
        error "$path does not begin as a report database"
    }
    if {![regexp {</report-database>\s*$} $text]} {
        error "$path ends before </report-database>"
    }

    # take the checked cell
    if {[regexp -all {<top-cell>} $text] != 1 || ![regexp {<top-cell>([^<]+)</top-cell>} $text -> top]} {
        error "$path names no single top cell"
    }

    # collect the declared rules
    set rules {}
    foreach {match name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $text] {
        lappend rules $name
    }
    if {![llength [lsearch -all -glob $rules Ant.*]]} {
        error "$path declares no antenna rule"
    }

    # find the items
    set start [string first <items> $text]
    set end [string last </items> $text]
    if {$start < 0 || $end < $start || [string first <items> $text [expr {$start + 1}]] >= 0} {
        error "$path has no single list of items"
    }
    set body [string range $text [expr {$start + 7}] [expr {$end - 1}]]
    set items [regexp -all -inline {<item>.*?</item>} $body]
    set opened [regexp -all {<item>} $body]
    set closed [regexp -all {</item>} $body]
    if {$opened != [llength $items] || $closed != [llength $items]} {
        error "$path holds $opened items opened and $closed closed"
    }
    set rest [string trim [regsub -all {<item>.*?</item>} $body ""]]
    if {$rest ne ""} {
        error "$path holds text outside its items: [string range $rest 0 40]"
    }

    # count each item under its rule
    set counts [dict create]
    foreach item $items {
        if {[regexp -all {<category>} $item] != 1 || ![regexp {<category>([^<]*)</category>} $item -> rule]} {
            error "$path holds an item without exactly one rule"
        }
        set rule [string map {' "" &apos; ""} $rule]
        if {$rule ni $rules} {
            error "$path holds an item of the undeclared rule '$rule'"
        }
        dict incr counts $rule
    }
    return [dict create top $top rules $rules counts $counts]
}

# List what shows that the deck did not run to its end
proc antenna::run_problems {status log} {
    set problems {}
    if {$status != 0} {
        lappend problems "the deck exited with status $status"
    }
    if {![string match "*Completed running Antenna checks*" $log]} {
        lappend problems "the deck's log has no 'Completed running Antenna checks'"
    }
    return $problems
}

# Run the kit's antenna deck on a GDS in a folder of its own
# The deck exits with 1 when it finds violations, so its status is judged
# with the report, after the count.
proc antenna::run_deck {gds folder} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
    set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file isfile $gds]} {
        error "cannot read $gds"
    }

    # empty the run folder
    file delete -force $folder
    file mkdir $folder
    set log_path [file join $folder deck.log]

    # run on one thread
    say "running the kit's antenna deck on $gds in $folder"
    set status [catch {
        exec $python $deck --path=[file normalize $gds] --antenna_only --mp=1 --density_thr=1 \
            --run_dir=[file normalize $folder] >& $log_path
    } message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run the deck: $message"
        }
        set status [lindex $code 2]
    }
    set handle [open $log_path]
    set log [read $handle]
    close $handle

    # find the one report
    set reports [glob -nocomplain -directory $folder *_antenna.lyrdb]
    if {[llength $reports] != 1} {
        set problems [run_problems $status $log]
        lappend problems "the deck wrote [llength $reports] antenna reports"
        error [join $problems "; "]
    }
    return [list [lindex $reports 0] $status $log]
}

proc antenna::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: antenna.tcl GDS \[FOLDER\] or antenna.tcl REPORT.lyrdb"
    }
    set path [lindex $arguments 0]
    set problems {}
    if {[file extension $path] eq ".lyrdb"} {
        set report $path
    } else {
        set folder [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : "build/antenna"}]
        lassign [run_deck $path $folder] report status log
        set problems [run_problems $status $log]
    }

    # print each rule's count
    say "reading $report"
    if {[catch {count $report} result]} {
        error [join [concat $problems [list $result]] "; "]
    }

    # check the deck ran on the cell of the GDS
    # A run on another cell, or on an empty one, would report no violations.
    if {[info exists folder] && [dict get $result top] ne [file rootname [file tail $path]]} {
        lappend problems "the deck checked cell [dict get $result top], not [file rootname [file tail $path]]"
    }
    set total 0
    dict for {rule number} [dict get $result counts] {
        puts "$rule $number"
        incr total $number
    }
    puts "total $total"
    say "[llength [dict get $result rules]] rules, $total violations"

    if {$total > 0} {
        lappend problems "$total violations"
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antenna::main $argv} message]} {
        antenna::say "FAIL: $message"
        exit 1
    }
    antenna::say "pass"
}
