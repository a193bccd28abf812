Deck that instantiates a cell that no netlist holds
x1 a 0 nosuchcell
r1 a 0 1k
.control
op
let gain = v(a)
print gain
.endc
.end
