* resistor line without a value, which ngspice drops with a warning
vin in 0 1
r1 in mid
r2 mid 0 3k
.control
op
wrdata divider.txt v(mid)
quit
.endc
.end
