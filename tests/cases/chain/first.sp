First deck: prints a figure
v1 a 0 2
r1 a 0 1k
.control
op
let gain = v(a)
print gain
.endc
.end
