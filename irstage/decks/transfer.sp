* irstage dc transfer of {cell} at {corner}: output held, one input swept
.lib "{models}" {process}
.temp {temp}
.option gmin={gmin} reltol=1e-6 abstol=1e-14 vntol=1e-8
.include "{netlist}"
xdut {pins} {cell}
{sources}
.control
set wr_singlescale
set appendwrite
{cases}
quit
.endc
.end
