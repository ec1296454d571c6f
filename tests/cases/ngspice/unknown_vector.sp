* wrdata asks for a node that is not in the circuit
vin in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
op
wrdata divider.txt v(nowhere)
quit
.endc
.end
