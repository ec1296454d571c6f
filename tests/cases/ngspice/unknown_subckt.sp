* instance of a misspelled subcircuit
.subckt load a b
r1 a b 3k
.ends load
vin in 0 1
r1 in mid 1k
x1 mid 0 laod
.control
op
wrdata divider.txt v(mid)
quit
.endc
.end
