# Resistance extraction record

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

set signoff [expr {[info exists env(SIGNOFF)] && $env(SIGNOFF) ne "" ? $env(SIGNOFF) : "signoff"}]
set config records/rc/antler_step_rc.toml
set name antler_step_rc
set record records/rc_extraction.md

proc say {text} {
    puts "rc_records: $text"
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

# Replace one line of the configuration, or stop
proc swap_line {text old new} {
    if {[string first $old $text] < 0} {
        error "signoff/antler_step.toml no longer holds the line '$old'"
    }
    string map [list $old $new] $text
}

# Write the scratch configuration
# It is signoff/antler_step.toml with the core extracted with its wiring
# resistance. One chain transient takes over nine minutes on that netlist, so
# the run gets eight times the time-outs of the sign-off.
say "writing $config"
set text "# Scratch configuration of the resistance extraction record\n"
append text "# Generated: records/rc/rc_records.tcl (make rc-records) writes this file again on every run.\n\n"
set source [read_text signoff/antler_step.toml]
set source [regsub {# The core is extracted with capacitance only[^\[]*} $source ""]
if {[string first "capacitance only" $source] >= 0} {
    error "the note on capacitance in signoff/antler_step.toml changed; update this script"
}
set source [swap_line $source {layout = "build/layout/antler_core.gds"} "layout = \"build/layout/antler_core.gds\"\nparasitics = \"rc\""]
append text "patience = 8\n\n$source"
write_text $config $text

# Name the run
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [string trim [exec git status --porcelain -- circuits layout benches scripts signoff]]
set start [clock seconds]
set date [clock format $start -format %Y-%m-%d -gmt 1]

# Run the whole sign-off on it
# Its output goes to a log. The verdict and the failed items are read from
# the report that signoff writes, because a failed run ends with an error.
set log build/rc/signoff.log
file mkdir build/rc
say "running $signoff run $config, which takes over an hour, output in $log"
catch {exec $signoff run $config > $log 2>@1}
set minutes [expr {([clock seconds] - $start) / 60}]
set report build/signoff/$name/report.json
set table build/signoff/$name/spec/table.md
foreach path [list $report $table] {
    if {![file exists $path] || [file mtime $path] < $start} {
        error "the run wrote no new $path, see $log"
    }
}
package require json
set result [json::json2dict [read_text $report]]
set verdict [dict get $result verdict]
say "verdict $verdict after $minutes minutes"

# Keep the checks and their failed items
set checks {}
dict for {check body} [dict get $result checks] {
    set status [dict get $body status]
    if {$status eq "n/a"} continue
    lappend checks "| $check | $status | |"
    foreach item [dict get $body items] {
        if {[dict get $item status] ne "pass"} {
            set words [string map {| /} [dict get $item text]]
            lappend checks "| | [dict get $item status]: [dict get $item name] | $words |"
        }
    }
}

set text "# Resistance extraction record\n\n"
append text "`make rc-records` ran `signoff run` on $config on $date, on commit $commit"
if {$dirty ne ""} {
    append text " with uncommitted changes in circuits, layout, benches, scripts or signoff"
}
append text ", in $minutes minutes. The configuration is signoff/antler_step.toml with the drawn core extracted with its wiring resistance (`parasitics = \"rc\"`) and eight times the time-outs. Every row of the specification and of the project runs on that netlist, with the replica bias as its schematic. The sign-off in CI extracts capacitance only for antler_step, because one chain transient on the resistance netlist takes over nine minutes and the chain runs 33 times. The rows on the drawn core alone run on the resistance netlist in CI, in signoff/antler_core.toml.\n\n"
append text "signoff's verdict was $verdict.\n\n"
append text "## Checks\n\n| Check | Status | Item |\n|---|---|---|\n[join $checks \n]\n\n"
append text "## Rows\n\n"
append text [read_text $table]
write_text $record $text
say "wrote $record"
