# a kit cell without a model here
[[case]]
name = "bad_driver"
corner = "tt"
driver = "sky130_fd_sc_hd__buf_1"
side = { B = 1 }
load_ff = 2.0
input = [{ pin = "A", edge = "rise", slew_ps = 50.0, offset_ps = 0.0 }]
net = { kind = "none" }
