* Lint case: kit devices without any estimated wire load

.subckt lint_no_load D G VSS
XM D G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends lint_no_load
