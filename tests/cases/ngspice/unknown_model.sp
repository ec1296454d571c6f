* diode whose model name is misspelled
.model good_diode d
vin in 0 1
r1 in mid 1k
d1 mid 0 god_diode
.control
op
wrdata divider.txt v(mid)
quit
.endc
.end
