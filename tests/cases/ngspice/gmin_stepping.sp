* current source that reverses when its own node passes 0.5 V, so no operating point exists
b1 0 a i = v(a) < 0.5 ? 1m : -1m
r1 a 0 1k
.control
op
wrdata divider.txt v(a)
quit
.endc
.end
