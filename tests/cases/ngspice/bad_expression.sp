* unbalanced parenthesis in a control expression
vin in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
let half = (1 +
op
wrdata divider.txt v(mid)
quit
.endc
.end
