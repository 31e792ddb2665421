* Lint case: an ideal resistor inside a cell, which must be refused

.subckt lint_ideal A B VSS
R1 A B 100
XW A VSS cparasitic c=10f
.ends lint_ideal
