Deck whose subcircuit is not defined
X1 a 0 no_such_cell
R1 a 0 1k
.tran 1n 10n
.control
run
rusage time
.endc
.end
