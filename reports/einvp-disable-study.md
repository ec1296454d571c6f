# einvp_1 disable end point at tt

This study tests the plan's end point of the einvp_1 disable arcs: a 5 kOhm pull to the opposite rail, and an arc that ends when Z has moved 10% of the supply from its driven level. It was run once in ngspice 45 on 2026-12-19 at tt (tt models of libs.tech/combined, 25 C, 1.8 V) on the kit's netlist of sky130_fd_sc_hd__einvp_1, with 5 fF and the 5 kOhm pull on Z. The decks are given below. Nothing of irstage was involved, and the study is not part of CI.

## Operating points with TE high

| case | settled Z | current at the Z pin |
|---|---|---|
| A=1, Z pulled up to 1.8 V | 0.992 V | 161.6 uA into the cell |
| A=0, Z pulled down to ground | 0.305 V | 60.9 uA out of the cell |

The series stacks cannot hold Z near a rail against 5 kOhm. A point 10% of the supply from the rail (0.18 V or 1.62 V) is therefore passed before TE moves.

## End points of the disable arc

Times are from TE's 50% crossing, TE falling, in ps. A negative time is before that crossing.

| case | TE slew | 10% of supply from the settled level | pin current at 10% of its enabled value | channel current at 10% of its enabled value |
|---|---|---|---|---|
| A=1 | 10 ps | +10.3 | +16.9 | +10.5 |
| A=1 | 100 ps | -24.0 | +14.5 | +8.9 |
| A=1 | 1.5 ns | -676.9 | +45.0 | +41.0 |
| A=0 | 10 ps | +72.4 | +74.2 | +61.9 |
| A=0 | 100 ps | +107.8 | +112.7 | +101.3 |
| A=0 | 1.5 ns | +352.9 | +388.8 | +379.9 |

The end point taken from the settled level comes up to 677 ps before TE's crossing, while the driver still carries 76% of its enabled current. The end point taken from the current at the Z pin is positive in every case and grows with the slew at the slow end. It is not monotonic at the fast end for A=1 (16.9 ps at 10 ps, 14.5 ps at 100 ps). The pin current is used rather than the channel current, because only the pin current can be measured alike in the solver and in a transistor run. The two differ by 4 to 12 ps, because the cell's own capacitance on Z discharges through the pull after the channel has turned off.

## Deck

One of the six decks (A=1, 100 ps). The others differ in the TE ramp (slew/0.6 from 200 ps, stop 3 ns after the ramp) and, for A=0, in `va a 0 0`, `vpull p 0 0`, the p device's drain current and the falling thresholds.

```
* einvp_1 disable arc at tt, A=1, TE falling, 20-80 slew 100p
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
vdd vpwr 0 1.8
vgnd vgnd 0 0
va a 0 1.8
vte te 0 pwl(0 1.8 200p 1.8 366.6666666666667p 0)
xdut a te vgnd vgnd vpwr vpwr zi sky130_fd_sc_hd__einvp_1
vsense zi z 0
rpull z p 5k
vpull p 0 1.8
cz z 0 5f
.control
save all @m.xdut.x3.msky130_fd_pr__nfet_01v8[id]
op
print v(z) i(vsense)
tran 0.2p 3366.6666666666665p 0 0.5p
let ipin = i(vsense)
let ich = @m.xdut.x3.msky130_fd_pr__nfet_01v8[id]
meas tran ipin0 find ipin at=150p
meas tran ich0 find ich at=150p
meas tran z0 find v(z) at=150p
meas tran tte when v(te)=0.9 fall=1
let rpin = ipin/ipin0
let rch = ich/ich0
meas tran tpin when rpin=0.1 cross=last
meas tran tch when rch=0.1 cross=last
let thr = z0 + 0.18
meas tran tset when v(z)=thr rise=1
.endc
.end
```
