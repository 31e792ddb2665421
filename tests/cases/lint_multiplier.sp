* Lint case: m= on an own cell, which must be refused

.subckt lint_leaf A VSS
XR A VSS VSS rsil w=1u l=10u
XW A VSS cparasitic c=10f
.ends lint_leaf

.subckt lint_multiplier A VSS
X1 A VSS lint_leaf m=2
.ends lint_multiplier
