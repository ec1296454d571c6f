* resistor fed by a current source that has no solution once it turns on at 1 ns
b1 0 a i = time < 1n ? 0 : (v(a) < 0.5 ? 1m : -1m)
r1 a 0 1k
.control
tran 1p 2n
wrdata divider.txt v(a)
quit
.endc
.end
