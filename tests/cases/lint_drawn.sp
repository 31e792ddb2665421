* Lint case: a drawn cell, whose wire loads come from its extraction

.subckt lint_drawn D G VSS
XM D G S VSS sg13_lv_nmos w=10u l=0.13u ng=2
XR S VSS VSS rsil w=1u l=10u
.ends lint_drawn
