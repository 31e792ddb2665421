# Test helpers

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts rf.tcl]

set passed 0
set failed 0

# keep runs independent of caller
unset -nocomplain env(SIGNOFF_DIR)
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] antler-step-tests-[pid]]
file mkdir $scratch

proc report {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok    $name  $detail"
    } else {
        incr failed
        puts "FAIL  $name  $detail"
    }
}

# compare script result with expected
proc check {name script expected {tolerance ""}} {
    if {[catch {uplevel 1 $script} actual]} {
        report 0 $name "error: $actual"
    } elseif {$tolerance eq ""} {
        report [expr {$actual eq $expected}] $name "got \"$actual\", expected \"$expected\""
    } elseif {![string is double -strict $actual]} {
        report 0 $name "got \"$actual\", not a number"
    } else {
        report [expr {abs($actual - $expected) <= $tolerance}] $name \
            "got $actual, expected $expected +- $tolerance"
    }
}

# require script to raise error
proc check_error {name script} {
    if {[catch {uplevel 1 $script} message]} {
        report 1 $name "raised: $message"
    } else {
        report 0 $name "returned \"$message\" instead of raising an error"
    }
}

# run figure script in child tclsh
proc run_figures {script args} {
    global root scratch
    set outputs [file join $scratch stdout.txt]
    set errors [file join $scratch stderr.txt]
    set command [list [info nameofexecutable] [file join $root scripts $script] {*}$args]
    set status [catch {exec {*}$command > $outputs 2> $errors} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $message
    }
    set run [dict create failed $status]
    foreach {key path} [list stdout $outputs stderr $errors] {
        set channel [open $path r]
        dict set run $key [string trim [read $channel]]
        close $channel
    }
    return $run
}

# collect figure lines from run
proc figures {run} {
    if {[dict get $run failed]} {
        error "script failed: [dict get $run stderr]"
    }
    set result [dict create]
    foreach line [split [dict get $run stdout] "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![rf::is_number $value]} {
            error "stray output line \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# require script to fail cleanly
proc check_script_fails {name script args} {
    if {[catch {run_figures $script {*}$args} run]} {
        report 0 $name "could not run: $run"
        return
    }
    set ok [expr {[dict get $run failed] && [dict get $run stdout] eq "" && [dict get $run stderr] ne ""}]
    report $ok $name "exit [expr {[dict get $run failed] ? "non-zero" : "zero"}], stderr \"[lindex [split [dict get $run stderr] "\n"] end]\""
}

# run deck in scratch folder
proc run_ngspice {deck} {
    global scratch
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on [file tail $deck]: [lindex [split $output "\n"] end]"
    }
    return $output
}
