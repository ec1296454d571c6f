# a pi model without its resistor
[[case]]
name = "bad_pi"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 2.0
input = [{ pin = "A", edge = "rise", slew_ps = 50.0, offset_ps = 0.0 }]
net = { kind = "pi", c1_ff = 2.0, c2_ff = 3.0 }
