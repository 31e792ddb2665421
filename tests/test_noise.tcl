# Noise figure

# check typed-in answers
check "NF of 10 dB" {rf::noise_figure 1.801746945e-18 0.5 50} 10.0 1e-6
check "NF of 3.0103 dB" {rf::noise_figure 2.00194105e-19 0.5 50} 3.0103 1e-4
check "script picks 1 GHz line" {
    dict get [figures [run_figures nf_figures.tcl [file join $cases nf_known.txt]]] nf_db
} 10.0 1e-6
check "script takes line 0.5 ppm off" {
    dict get [figures [run_figures nf_figures.tcl [file join $cases nf_near.txt]]] nf_db
} 10.0 1e-6

# simulate matched 3 dB pad
run_ngspice [file join $cases pad3db.sp]
check "pad NF from ngspice" {
    dict get [figures [run_figures nf_figures.tcl [file join $scratch pad3db.nf]]] nf_db
} 3.01 0.02

# reject bad input
check_error "zero density" {rf::noise_figure 0 0.5 50}
check_error "negative source resistance" {rf::noise_figure 1e-18 0.5 -50}
check_error "non-numeric gain" {rf::noise_figure 1e-18 abc 50}
foreach name {off garbled zero_gain duplicate short_line missing} {
    check_script_fails "script rejects nf_$name.txt" nf_figures.tcl [file join $cases nf_$name.txt]
}
