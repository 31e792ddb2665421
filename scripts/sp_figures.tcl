# S-parameter figures

source [file join [file dirname [info script]] rf.tcl]

proc main {arguments} {
    set gain_only [expr {[lindex $arguments 0] eq "--gain"}]
    if {$gain_only} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 1} {
        error "usage: sp_figures.tcl \[--gain\] FILE.s2p"
    }
    rf::check_run
    set path [rf::resolve_path [lindex $arguments 0]]
    puts stderr "sp_figures: reading $path"
    set data [rf::read_s2p $path]

    # take the gain at 100 MHz
    # With --gain the sweep covers only the band from 100 MHz to 1 GHz, for
    # the mismatch rows, and the figures stop after the gain in band.
    set figures [dict create]
    dict set figures s21_db [rf::s21_db $data 100e6]
    if {!$gain_only} {
        dict set figures s21_1ghz_db [rf::s21_db $data 1e9]
    }

    # bound the gain in band, where the coupling caps set the flatness
    set gains [rf::db_list [dict get $data s21]]
    set band_min [rf::band_extreme [dict get $data freq] $gains 100e6 1e9 min]
    set band_max [rf::band_extreme [dict get $data freq] $gains 100e6 1e9 max]
    dict set figures s21_band_min_db $band_min
    dict set figures s21_band_max_db $band_max
    dict set figures s21_ripple_db [expr {$band_max - $band_min}]

    # work out the other figures before printing any
    if {!$gain_only} {
        dict set figures bw_ghz [expr {[rf::bandwidth $data 100e6] / 1e9}]
        dict set figures s11_db [rf::worst_match $data s11 100e6 2e9]
        dict set figures s22_db [rf::worst_match $data s22 100e6 2e9]
        dict set figures k_min [rf::k_min $data 10e6 30e9]
        dict set figures mu_min [rf::mu_min $data 10e6 30e9]
    }

    dict for {name value} $figures {
        puts [format "%s = %.8g" $name $value]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "sp_figures: $message"
    exit 1
}
