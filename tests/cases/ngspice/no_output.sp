* runs but writes nothing
vin in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
op
print v(mid)
quit
.endc
.end
