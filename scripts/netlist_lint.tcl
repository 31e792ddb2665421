# Netlist lint

namespace eval lint {
    variable kit_cells {sg13_lv_nmos sg13_lv_pmos rsil rppd cap_cmim cparasitic}

    # Drawn cells take their wire loads from the extraction, so an estimate
    # there would count the same capacitance twice and break LVS.
    variable drawn_cells {antler_core in_stage range_net out_stage}
}

# join continuation lines
proc lint::cards {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} { error "$path:$number: continuation before any card" }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# split instance into nodes, cell and parameters
proc lint::instance {line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters [string tolower [lindex [split $word =] 0]]
        } else {
            lappend positional $word
        }
    }
    return [list [lrange $positional 0 end-1] [string tolower [lindex $positional end]] $parameters]
}

# check a set of subcircuit files
proc lint::check {paths {drawn ""}} {
    variable kit_cells
    variable drawn_cells
    if {$drawn eq ""} { set drawn $drawn_cells }
    set problems {}
    set own {}
    set bodies {}

    # collect subcircuits
    foreach path $paths {
        set current ""
        set found 0
        foreach card [cards $path] {
            lassign $card number line
            set words [regexp -all -inline {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".subckt"} {
                set current [string tolower [lindex $words 1]]
                incr found
                lappend own $current
                dict set bodies $current [list $path $number {}]
            } elseif {$keyword eq ".ends"} {
                set current ""
            } elseif {$current ne ""} {
                set entry [dict get $bodies $current]
                lset entry 2 [concat [lindex $entry 2] [list [list $number $line]]]
                dict set bodies $current $entry
            } else {
                lappend problems "$path:$number: card outside a subcircuit"
            }
        }
        if {!$found} {
            lappend problems "$path: no subcircuit"
        }
    }

    # check every card
    dict for {name entry} $bodies {
        lassign $entry path start body
        set kit_devices 0
        set wire_loads 0
        foreach card $body {
            lassign $card number line
            set letter [string tolower [string index $line 0]]
            if {[string index $line 0] eq "."} {
                if {![string match -nocase .param* $line]} {
                    lappend problems "$path:$number: control card in $name"
                }
                continue
            }
            if {$letter ne "x"} {
                lappend problems "$path:$number: element '[lindex $line 0]' is not a kit device or own cell"
                continue
            }
            lassign [instance $line] nodes cell parameters
            if {"m" in $parameters} {
                lappend problems "$path:$number: m= on [lindex $line 0]"
            }
            if {$cell in $kit_cells} {
                incr kit_devices
                if {$cell eq "cparasitic"} { incr wire_loads }
                if {$cell in {sg13_lv_nmos sg13_lv_pmos} && !("w" in $parameters && "l" in $parameters)} {
                    lappend problems "$path:$number: MOS without w and l"
                }
            } elseif {$cell ni $own} {
                lappend problems "$path:$number: '$cell' is neither a kit device nor an own cell"
            }
        }
        if {$name in $drawn} {
            if {$wire_loads > 0} {
                lappend problems "$path:$start: $name is drawn but carries a wire load estimate"
            }
        } elseif {$kit_devices > 0 && $wire_loads == 0} {
            lappend problems "$path:$start: $name has devices but no wire load"
        }
    }
    return $problems
}

# run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "netlist_lint: no files given"
        exit 2
    }
    puts stderr "netlist_lint: reading [llength $argv] files"
    set problems [lint::check $argv]
    foreach problem $problems { puts $problem }
    exit [expr {[llength $problems] > 0}]
}
