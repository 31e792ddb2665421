* Lint case: a file with no subcircuit, which must be refused
