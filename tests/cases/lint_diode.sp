* Lint case: a drawn cell with an antenna diode on its gate, which must pass

.subckt lint_diode D G VSS
XM D G S VSS sg13_lv_nmos w=10u l=0.13u ng=2
XR S VSS VSS rsil w=1u l=10u
XANT VSS G dantenna w=0.45u l=0.45u
.ends lint_diode
