* divider of 1k over 3k, swept from 0 V to 2 V
vin in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
set wr_singlescale
dc vin 0 2 0.5
wrdata divider.txt v(mid) i(vin)
quit
.endc
.end
