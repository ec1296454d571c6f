* irstage transistor-level stages driven by {driver} at {corner}: own netlists, net, receivers, measured by ngspice
.lib "{models}" {process}
.temp {temp}
.option gmin={gmin} reltol=1e-5 method=gear
{includes}
{circuit}
.control
set wr_singlescale
set appendwrite
{cases}
quit
.endc
.end
