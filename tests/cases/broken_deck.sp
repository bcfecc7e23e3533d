* a deck that ngspice cannot finish: a subcircuit that is not defined
x1 a 0 nosuchcell
r1 a 0 1k
.tran 1p 1n
.end
