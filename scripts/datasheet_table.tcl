# Datasheet table from sign-off values

package require csv
source [file join [file dirname [info script]] rf.tcl]

set header {row where value unit netlist}

# split a point into corner, conditions and sample
# A point reads "CORNER", "CORNER temp=T vdd=V" or either with " sample N".
proc parse_point {text} {
    if {![regexp {^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$} $text -> corner conditions sample]} {
        return ""
    }
    set pairs {}
    foreach pair [split [string trim $conditions]] {
        if {$pair eq ""} {
            continue
        }
        regexp {^(\w+)=(\S+)$} $pair -> name value
        if {![rf::is_number $value]} {
            return ""
        }
        dict set pairs $name $value
    }
    return [list $corner $pairs $sample]
}

# typical point: tt at 1.2 V and 27 C, without mismatch
# A row without a sweep runs tt at the corner's own 1.2 V and 27 C.
proc is_typical {corner pairs sample} {
    if {$corner ne "tt" || $sample ne ""} {
        return 0
    }
    if {[dict size $pairs] == 0} {
        return 1
    }
    if {[lsort [dict keys $pairs]] ne {temp vdd}} {
        return 0
    }
    return [expr {abs([dict get $pairs temp] - 27) < 1e-9 && abs([dict get $pairs vdd] - 1.2) < 1e-9}]
}

proc read_values {path} {
    global header
    if {![file exists $path]} {
        error "$path is missing"
    }
    set lines [rf::read_lines $path]
    if {[llength $lines] < 2} {
        error "$path holds no values"
    }
    set columns [csv::split [lindex $lines 0]]
    if {$columns ne $header} {
        error "$path:1: columns are \"[join $columns ,]\", expected \"[join $header ,]\""
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} {
            error "$path:$number: empty line"
        }
        if {![csv::iscomplete $line]} {
            error "$path:$number: unterminated quote"
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: expected [llength $header] fields, found [llength $fields]"
        }
        lassign $fields name where value unit netlist
        if {![regexp {^\w+$} $name]} {
            error "$path:$number: row name \"$name\" is not a word"
        }
        if {![rf::is_number $value]} {
            error "$path:$number: value \"$value\" is not a number"
        }
        set point [parse_point $where]
        if {$point eq ""} {
            error "$path:$number: point \"$where\" is not CORNER, conditions and sample"
        }
        lassign $point corner pairs sample

        # gather values by row, in file order
        if {![dict exists $rows $name]} {
            dict set rows $name [dict create unit $unit values {} typical {}]
        } elseif {[dict get $rows $name unit] ne $unit} {
            error "$path:$number: unit \"$unit\" of $name differs from \"[dict get $rows $name unit]\""
        }
        dict with rows $name {
            lappend values $value
            if {[is_typical $corner $pairs $sample]} {
                lappend typical $value
            }
        }
    }
    return $rows
}

proc number {value} {
    return [format %.4g $value]
}

proc table {rows} {
    set text "| Row | Min | Typical | Max | Unit |\n|---|---|---|---|---|\n"
    dict for {name row} $rows {
        set values [lsort -real [dict get $row values]]
        set typical [lsort -real [dict get $row typical]]
        if {[llength $typical] == 0} {
            set typical_text ""
        } elseif {[lindex $typical 0] == [lindex $typical end]} {
            set typical_text [number [lindex $typical 0]]
        } else {
            set typical_text "[number [lindex $typical 0]] to [number [lindex $typical end]]"
        }
        append text "| $name | [number [lindex $values 0]] | $typical_text | [number [lindex $values end]] | [dict get $row unit] |\n"
    }
    return $text
}

proc main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: datasheet_table.tcl \[VALUES.csv\]"
    }
    set path [expr {[llength $arguments] ? [lindex $arguments 0] : "build/signoff/antler_step/spec/values.csv"}]
    puts stderr "datasheet_table: reading $path"
    puts -nonewline [table [read_values $path]]
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet_table: $message"
    exit 1
}
