* A netlist without the leaf cells: ngspice fails, and the bench with it
* expect-fail
* expect-text ngspice failed
.subckt spare a b
r1 a b 1k
.ends spare
