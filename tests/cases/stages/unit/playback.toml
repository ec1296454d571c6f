# playback unit cases: inv_4 on a fast edge into a light load, which undershoots below ground,
# and nand2_1's stacked input through a pi net into an inv_4 receiver
[[case]]
name = "unit_playback_inv4"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.6
input = [{ pin = "A", edge = "rise", slew_ps = 6.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "unit_playback_nand2"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 1.2
input = [{ pin = "B", edge = "fall", slew_ps = 35.0, offset_ps = 0.0 }]
net = { kind = "pi", c1_ff = 2.0, r_ohm = 300.0, c2_ff = 1.5 }

[[case.receiver]]
cell = "sky130_fd_sc_hd__inv_4"
pin = "A"
load_ff = 3.0
