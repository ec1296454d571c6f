* element letter q with too few nodes and no model
vin in 0 1
r1 in mid 1k
q1 mid 0
r2 mid 0 3k
.control
op
wrdata divider.txt v(mid)
quit
.endc
.end
