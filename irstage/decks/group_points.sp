* irstage unseen-point currents of the device groups of {cell} at {corner}, every terminal held
.lib "{models}" {process}
.temp {temp}
.option gmin={gmin} reltol=1e-6 abstol=1e-14 vntol=1e-8 itl1=500 itl2=500
* devices, each group on its own nodes
{devices}
* terminal and rail sources
{sources}
* terminal voltages as maps of the point index
v_index index 0 dc 0
{maps}
.control
set wr_singlescale
dc v_index 0 {last} 1
wrdata points.txt {vectors}
quit
.endc
.end
