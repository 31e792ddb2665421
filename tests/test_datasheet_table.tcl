# Datasheet table

# check a known table
set expected {| Row | Min | Typical | Max | Unit |
|---|---|---|---|---|
| s21_high | 11.6 | 12.14 | 12.24 | dB |
| nf_high | 4.5 |  | 6.07 | dB |
| idd | 27.2 | 27.2 | 27.2 | mA |
| loop_pm | 72.93 | 73.8 to 91.9 | 91.9 | deg |
| k_high | 3.328 | 3.608 | 3.608 |  |
| idd_mismatch | 25.99 |  | 29.83 | mA |}
check "table of values_known.csv" {
    set run [run_figures datasheet_table.tcl [file join $cases values_known.csv]]
    if {[dict get $run failed]} {
        error [dict get $run stderr]
    }
    dict get $run stdout
} $expected

# reject bad files
check_script_fails "script rejects values_garbled.csv" datasheet_table.tcl [file join $cases values_garbled.csv]
check_script_fails "script rejects a missing file" datasheet_table.tcl [file join $cases values_missing.csv]
