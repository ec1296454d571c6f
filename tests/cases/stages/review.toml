# probes of the stage check's review, outside the gate: pairs switching together at the
# fastest slew into the smallest load (index points), pairs near zero offset inside the outermost
# cells, and slow single edges into light loads; run by hand with irstage stage --transistor

[[case]]
name = "r14_0"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.5
input = [{ pin = "A", edge = "rise", slew_ps = 5.0, offset_ps = 0.0 },
         { pin = "B", edge = "rise", slew_ps = 5.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "r14_1"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.5
input = [{ pin = "A", edge = "fall", slew_ps = 5.0, offset_ps = 0.0 },
         { pin = "B", edge = "fall", slew_ps = 5.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "r14_2"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 1 }
load_ff = 0.5
input = [{ pin = "A1", edge = "rise", slew_ps = 5.0, offset_ps = 0.0 },
         { pin = "A2", edge = "rise", slew_ps = 5.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "r14_3"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 1, B2 = 0 }
load_ff = 0.5
input = [{ pin = "A1", edge = "fall", slew_ps = 5.0, offset_ps = 0.0 },
         { pin = "A2", edge = "fall", slew_ps = 5.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "r14_4"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 0.5
input = [{ pin = "A1", edge = "rise", slew_ps = 5.0, offset_ps = 0.0 },
         { pin = "B1", edge = "rise", slew_ps = 5.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "r14_5"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 0.5
input = [{ pin = "A1", edge = "fall", slew_ps = 5.0, offset_ps = 0.0 },
         { pin = "B1", edge = "fall", slew_ps = 5.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "r14_6"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0 }
load_ff = 0.5
input = [{ pin = "B1", edge = "rise", slew_ps = 5.0, offset_ps = 0.0 },
         { pin = "B2", edge = "rise", slew_ps = 5.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "r14_7"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1 }
load_ff = 0.5
input = [{ pin = "B1", edge = "fall", slew_ps = 5.0, offset_ps = 0.0 },
         { pin = "B2", edge = "fall", slew_ps = 5.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "mc1"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 1, B2 = 0 }
load_ff = 0.62
input = [{ pin = "A1", edge = "fall", slew_ps = 5.6, offset_ps = 0.0 },
         { pin = "A2", edge = "fall", slew_ps = 6.1, offset_ps = 0.7 }]
net = { kind = "none" }

[[case]]
name = "mc2"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 1, B2 = 0 }
load_ff = 0.66
input = [{ pin = "A1", edge = "fall", slew_ps = 6.3, offset_ps = 0.0 },
         { pin = "A2", edge = "fall", slew_ps = 5.7, offset_ps = -1.3 }]
net = { kind = "none" }

[[case]]
name = "mc3"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 0.62
input = [{ pin = "A1", edge = "fall", slew_ps = 5.6, offset_ps = 0.0 },
         { pin = "B1", edge = "fall", slew_ps = 6.1, offset_ps = 0.7 }]
net = { kind = "none" }

[[case]]
name = "mc4"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 0.66
input = [{ pin = "A1", edge = "fall", slew_ps = 6.3, offset_ps = 0.0 },
         { pin = "B1", edge = "fall", slew_ps = 5.7, offset_ps = -1.3 }]
net = { kind = "none" }

[[case]]
name = "mc5"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1 }
load_ff = 0.62
input = [{ pin = "B1", edge = "fall", slew_ps = 5.6, offset_ps = 0.0 },
         { pin = "B2", edge = "fall", slew_ps = 6.1, offset_ps = 0.7 }]
net = { kind = "none" }

[[case]]
name = "mc6"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1 }
load_ff = 0.66
input = [{ pin = "B1", edge = "fall", slew_ps = 6.3, offset_ps = 0.0 },
         { pin = "B2", edge = "fall", slew_ps = 5.7, offset_ps = -1.3 }]
net = { kind = "none" }

[[case]]
name = "mc7"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1 }
load_ff = 0.62
input = [{ pin = "A2", edge = "fall", slew_ps = 5.6, offset_ps = 0.0 },
         { pin = "B2", edge = "fall", slew_ps = 6.1, offset_ps = 0.7 }]
net = { kind = "none" }

[[case]]
name = "mc8"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1 }
load_ff = 0.66
input = [{ pin = "A2", edge = "fall", slew_ps = 6.3, offset_ps = 0.0 },
         { pin = "B2", edge = "fall", slew_ps = 5.7, offset_ps = -1.3 }]
net = { kind = "none" }

[[case]]
name = "mc9"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.62
input = [{ pin = "A", edge = "fall", slew_ps = 5.6, offset_ps = 0.0 },
         { pin = "B", edge = "fall", slew_ps = 6.1, offset_ps = 0.7 }]
net = { kind = "none" }

[[case]]
name = "mc10"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.66
input = [{ pin = "A", edge = "fall", slew_ps = 6.3, offset_ps = 0.0 },
         { pin = "B", edge = "fall", slew_ps = 5.7, offset_ps = -1.3 }]
net = { kind = "none" }

[[case]]
name = "einvp_fall0"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.7
input = [{ pin = "A", edge = "fall", slew_ps = 1100.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "einvp_fall1"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.55
input = [{ pin = "A", edge = "fall", slew_ps = 1450.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "einvp_fall2"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.9
input = [{ pin = "A", edge = "fall", slew_ps = 1000.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "einvp_fall3"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 1.2
input = [{ pin = "A", edge = "fall", slew_ps = 1200.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "inv_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.62
input = [{ pin = "A", edge = "fall", slew_ps = 1300.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "nand2_a_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.62
input = [{ pin = "A", edge = "fall", slew_ps = 1300.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "nand2_b_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.7
input = [{ pin = "B", edge = "fall", slew_ps = 1100.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "nand2_a_rise"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.62
input = [{ pin = "A", edge = "rise", slew_ps = 1300.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "nor3_a_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.62
input = [{ pin = "A", edge = "fall", slew_ps = 1300.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "nor3_c_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.7
input = [{ pin = "C", edge = "fall", slew_ps = 1100.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "a22oi_a1_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 0.62
input = [{ pin = "A1", edge = "fall", slew_ps = 1300.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "mux2i_a0_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.62
input = [{ pin = "A0", edge = "fall", slew_ps = 1300.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "mux2i_s_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 0.62
input = [{ pin = "S", edge = "fall", slew_ps = 1300.0, offset_ps = 0.0 }]
net = { kind = "none" }

[[case]]
name = "einvp_a_fall"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.62
input = [{ pin = "A", edge = "fall", slew_ps = 1300.0, offset_ps = 0.0 }]
net = { kind = "none" }
