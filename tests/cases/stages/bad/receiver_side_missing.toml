# B of the receiver has no level
[[case]]
name = "bad_receiver_side"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 2.0
input = [{ pin = "A", edge = "rise", slew_ps = 50.0, offset_ps = 0.0 }]
net = { kind = "none" }
receiver = [{ cell = "sky130_fd_sc_hd__nand2_1", pin = "A", load_ff = 1.0 }]
