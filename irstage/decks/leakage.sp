* irstage leakage of {cell} at {corner}: supply currents with the inputs held at the rails
.lib "{models}" {process}
.temp {temp}
* the currents are a few pA, so abstol sits far below its default of 1 pA
.option gmin={gmin} reltol=1e-6 abstol=1e-16 vntol=1e-9 method=gear
.include "{netlist}"
xdut {pins} {cell}
{sources}
.control
set wr_singlescale
* one entry per state, filled by the analysis of that state
{vectors}
let row = 0
{cases}
setplot new
let state = vector({count})
{copies}
setscale state
wrdata {output} {columns}
quit
.endc
.end
