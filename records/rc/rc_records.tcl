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
# resistance. One chain transient takes over ten minutes on that netlist, so
# the run gets eight times the time-outs of the sign-off.
say "writing $config"
set text "# Scratch configuration of the resistance extraction record\n"
append text "# Generated: records/rc/rc_records.tcl (make rc-records) writes this file again on every run.\n\n"
set source [read_text signoff/antler_step.toml]
set source [swap_line $source {layout = "build/layout/antler_core.gds"} "layout = \"build/layout/antler_core.gds\"\nparasitics = \"rc\""]
append text "patience = 8\n\n$source"
write_text $config $text

# Run the whole sign-off on it
say "running $signoff run $config, which takes hours"
set start [clock seconds]
set status ok
if {[catch {exec $signoff run $config 2>@1} output]} {
    set status failed
}
set minutes [expr {([clock seconds] - $start) / 60}]
set lines [split [string trimright $output] \n]
set verdict [lindex $lines end]
say "$verdict after $minutes minutes"
if {![string match "SIGNOFF *" $verdict]} {
    error "the run ended without a verdict: $verdict"
}

# Keep the checks and their failures
set checks {}
foreach line $lines {
    if {[regexp {^(PASS|FAIL|ERROR|OPEN|N/A) } $line] || [regexp {^        (fail|error|open) } $line]} {
        lappend checks $line
    }
}

set table build/signoff/$name/spec/table.md
if {![file exists $table]} {
    error "the run wrote no $table"
}

# Name the run
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [string trim [exec git status --porcelain -- circuits layout benches scripts signoff]]
set date [clock format $start -format %Y-%m-%d -gmt 1]

set text "# Resistance extraction record\n\n"
append text "`make rc-records` ran `signoff run` on $config on $date, on commit $commit"
if {$dirty ne ""} {
    append text " with uncommitted changes in circuits, layout, benches, scripts or signoff"
}
append text ", in $minutes minutes. The configuration is signoff/antler_step.toml with the drawn core extracted with its wiring resistance (`parasitics = \"rc\"`) and eight times the time-outs. Every row of the specification and of the project runs on that netlist, with the replica bias as its schematic. The sign-off in CI extracts capacitance only for antler_step, because one chain transient on the resistance netlist takes over ten minutes and the chain runs 33 times. The rows on the drawn core alone run on the resistance netlist in CI, in signoff/antler_core.toml.\n\n"
append text "The verdict was `$verdict`.\n\n"
append text "## Checks\n\n```\n[join $checks \n]\n```\n\n"
append text "## Rows\n\n"
append text [read_text $table]
write_text $record $text
say "wrote $record"
if {$status ne "ok"} {
    say "signoff exited with an error, recorded above"
}
