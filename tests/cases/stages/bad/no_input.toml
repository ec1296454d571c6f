# nothing switches
[[case]]
name = "bad_no_input"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 2.0
net = { kind = "none" }
