# Compression figures

source [file join [file dirname [info script]] rf.tcl]

proc main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: p1db_figures.tcl FILE"
    }
    rf::check_run
    set path [rf::resolve_path [lindex $arguments 0]]
    puts stderr "p1db_figures: reading $path"
    set table [rf::read_table $path 2]

    puts [format "op1db_dbm = %.8g" [rf::op1db $table]]
}

if {[catch {main $argv} message]} {
    puts stderr "p1db_figures: $message"
    exit 1
}
