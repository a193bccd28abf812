Second deck: reads the first deck's figure as a parameter
v1 a 0 {2*gain}
r1 a 0 1k
.control
op
let twice = v(a)
print twice
.endc
.end
