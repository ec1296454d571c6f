* irstage transistor-level arcs of {cell} at {corner}: own netlist, ramp input, capacitor load, measured by ngspice
.lib "{models}" {process}
.temp {temp}
.option gmin={gmin} reltol=1e-5 method=gear
.include "{netlist}"
xdut {pins} {cell}
{sources}
{loads}
.control
set wr_singlescale
set appendwrite
{cases}
quit
.endc
.end
