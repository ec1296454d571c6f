* irstage range probe of {cell} at {corner}: fastest slew, smallest load
.lib "{models}" {process}
.temp {temp}
.option gmin={gmin} reltol=1e-4 method=gear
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
