* control line with a command ngspice does not have
vin in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
op
sweepall 3
wrdata divider.txt v(mid)
quit
.endc
.end
