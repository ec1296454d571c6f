# a two-input case on a pi net with two receivers, and a one-input case on a ladder
[[case]]
name = "unit_nand2_pi"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 1.5
input = [{ pin = "A", edge = "rise", slew_ps = 40.0, offset_ps = 0.0 },
         { pin = "B", edge = "rise", slew_ps = 90.0, offset_ps = -25.0 }]
net = { kind = "pi", c1_ff = 3.0, r_ohm = 250.0, c2_ff = 4.5 }

[[case.receiver]]
cell = "sky130_fd_sc_hd__inv_4"
pin = "A"
load_ff = 5.0

[[case.receiver]]
cell = "sky130_fd_sc_hd__a22oi_1"
pin = "B2"
side = { A1 = 1, A2 = 0, B1 = 1 }
load_ff = 2.0

[[case]]
name = "unit_a22oi_ladder"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 0.0
input = [{ pin = "A1", edge = "fall", slew_ps = 1500.0, offset_ps = 0 }]
net = { kind = "ladder", r_ohm = 800.0, c_ff = 12.0, sections = 3 }
