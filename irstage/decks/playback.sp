* irstage playback of the MCSM tables of stages driven by {driver} at {corner}: XSPICE table models, net, receivers, measured by ngspice
.option reltol=1e-5 abstol=1e-8 chgtol=1e-20 method=gear noopiter
{includes}
{circuit}
.control
set wr_singlescale
set appendwrite
{cases}
quit
.endc
.end
