* two voltage sources of different value in parallel
v1 in 0 1
v2 in 0 2
r1 in 0 1k
.control
op
wrdata divider.txt v(in)
quit
.endc
.end
