# Noise figures

source [file join [file dirname [info script]] rf.tcl]

proc main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: nf_figures.tcl FILE"
    }
    rf::check_run
    set path [rf::resolve_path [lindex $arguments 0]]
    puts stderr "nf_figures: reading $path"
    set table [rf::read_table $path 4]

    # pick line at 1 GHz
    set matches {}
    foreach row $table {
        if {abs([lindex $row 0] - 1e9) <= 1e-6 * 1e9} {
            lappend matches $row
        }
    }
    if {[llength $matches] != 1} {
        error "expected one line at 1 GHz within 1 ppm, found [llength $matches]"
    }

    lassign [lindex $matches 0] freq sout gain rs
    puts [format "nf_db = %.8g" [rf::noise_figure $sout $gain $rs]]
}

if {[catch {main $argv} message]} {
    puts stderr "nf_figures: $message"
    exit 1
}
