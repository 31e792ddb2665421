* Lint case: a cell that is neither the kit's nor the project's

.subckt lint_unknown A VSS
X1 A VSS ideal_opamp
XW A VSS cparasitic c=10f
.ends lint_unknown
