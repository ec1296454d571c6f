# the first input carries an offset
[[case]]
name = "bad_first_offset"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 2.0
input = [{ pin = "A", edge = "rise", slew_ps = 50.0, offset_ps = 10.0 },
         { pin = "B", edge = "rise", slew_ps = 80.0, offset_ps = 20.0 }]
net = { kind = "none" }
