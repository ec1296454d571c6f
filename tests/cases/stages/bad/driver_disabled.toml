# A switches einvp_1 with TE low, so Z is not driven
[[case]]
name = "bad_disabled"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 0 }
load_ff = 2.0
input = [{ pin = "A", edge = "fall", slew_ps = 50.0, offset_ps = 0.0 }]
net = { kind = "none" }
