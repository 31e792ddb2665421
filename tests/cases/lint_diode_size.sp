* Lint case: an antenna diode without its size, which must be refused

.subckt lint_diode_size D G VSS
XM D G S VSS sg13_lv_nmos w=10u l=0.13u ng=2
XANT VSS G dantenna
.ends lint_diode_size
