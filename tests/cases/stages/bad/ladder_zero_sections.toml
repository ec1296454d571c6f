# a ladder of no sections
[[case]]
name = "bad_sections_zero"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 2.0
input = [{ pin = "A", edge = "rise", slew_ps = 50.0, offset_ps = 0.0 }]
net = { kind = "ladder", r_ohm = 500.0, c_ff = 8.0, sections = 0 }
