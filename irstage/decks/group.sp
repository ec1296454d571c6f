* irstage device group {group} of {cell} at {corner}, every terminal held by a source
.lib "{models}" {process}
.temp {temp}
* tighter tolerances stop with "timestep too small" at the corners of the ramps
.option gmin={gmin} reltol=3e-5 abstol=1e-12 vntol=1e-7 method=gear
* devices of the group
{devices}
* terminal and rail sources
{sources}
* sample maps of the terminal axes
{maps}
.control
set wr_singlescale
set appendwrite
* dc current: the last two axes swept, the first axis looped
{dc}
* charge lines, ramped up and down
{charge}
quit
.endc
.end
