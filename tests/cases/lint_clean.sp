* Lint case: a clean cell, which must pass

.subckt lint_clean D G VSS
XM D G S VSS sg13_lv_nmos w=10u
+ l=0.13u ng=2
XR S VSS VSS rsil w=1u l=10u
XW D VSS cparasitic c=10f
.ends lint_clean
