* Lint case: a drawn cell that still carries a wire load estimate

.subckt lint_drawn_load D G VSS
XM D G S VSS sg13_lv_nmos w=10u l=0.13u ng=2
XW D VSS cparasitic c=10f
.ends lint_drawn_load
