* irstage pin charge of {cell} at {corner}: each pin ramped rail to rail by a source, the other inputs held, outputs unloaded
.lib "{models}" {process}
.temp {temp}
.option gmin={gmin} reltol=1e-5 method=gear
.include "{netlist}"
xdut {pins} {cell}
{sources}
.control
set wr_singlescale
* one entry per case, filled by the measurements of that case
let charges = vector({count})
let earlies = vector({count})
let firsts = vector({count})
let lasts = vector({count})
let row = 0
{cases}
setplot new
let case = vector({count})
let charge = const.charges
let early = const.earlies
let first = const.firsts
let last = const.lasts
setscale case
wrdata charge.txt charge early first last
quit
.endc
.end
