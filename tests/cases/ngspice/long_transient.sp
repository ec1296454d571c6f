* resistor-capacitor low pass driven by a sine, four million steps of 1 ps (about 10 s)
vin in 0 sin(0 1 10meg)
r1 in out 1k
c1 out 0 1p
.options interp
.control
tran 1n 4u 0 1p
wrdata long.txt v(out)
quit
.endc
.end
