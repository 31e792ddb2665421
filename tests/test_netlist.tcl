# Netlist lint

source [file join $root scripts netlist_lint.tcl]

# check project circuits
set circuits [lsort [glob -directory [file join $root circuits] *.sp]]
set problems [lint::check $circuits]
check "circuits are kit devices with wire loads" {llength $problems} 0
foreach problem $problems { puts "      $problem" }

# accept a clean cell
check "clean cell passes" {llength [lint::check [list [file join $cases lint_clean.sp]]]} 0

# refuse planted slips
foreach {name pattern} {
    lint_ideal.sp "*is not a kit device*"
    lint_multiplier.sp "*m= on*"
    lint_unknown.sp "*neither a kit device*"
    lint_no_load.sp "*no wire load*"
    lint_empty.sp "*no subcircuit*"
    lint_drawn_load.sp "*drawn but carries a wire load*"
} {
    check "refuse $name" {
        set found [lint::check [list [file join $cases $name]] {lint_drawn_load lint_drawn}]
        expr {[llength $found] == 1 && [string match $pattern [lindex $found 0]]}
    } 1
}

# accept a drawn cell without estimates
check "drawn cell without wire load passes" {
    llength [lint::check [list [file join $cases lint_drawn.sp]] {lint_drawn}]
} 0
