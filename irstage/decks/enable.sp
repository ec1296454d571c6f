* irstage enable edge of {cell} at {corner}: own netlist, ramp on the enable pin, capacitor load, output from the opposite rail, measured by ngspice
.lib "{models}" {process}
.temp {temp}
.option gmin={gmin} reltol=1e-5 method=gear
.include "{netlist}"
xdut {pins} {cell}
{sources}
c_load {output} 0 {load}
.ic v({output})={start}
.control
set wr_singlescale
tran 0.02p {stop} 0 0.1p
meas tran level find v({output}) at={before}
meas tran crossing_in when v({pin})={threshold} {pin_sense}=1
meas tran crossing_out when v({output})={middle} {sense}=last
meas tran crossing_low when v({output})={lower} {sense}=last
meas tran crossing_high when v({output})={upper} {sense}=last
let delay = crossing_out - crossing_in
let transition = abs(crossing_high - crossing_low) / {derate}
wrdata enable.txt delay transition level
quit
.endc
.end
