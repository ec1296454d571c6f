# cases run by hand while the stage solver and its transistor deck were written
[[case]]
name = "try_nand2_pi"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 1.0
input = [{ pin = "A", edge = "rise", slew_ps = 60.0, offset_ps = 0.0 }]
net = { kind = "pi", c1_ff = 3.0, r_ohm = 300.0, c2_ff = 4.0 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", load_ff = 5.0 },
            { cell = "sky130_fd_sc_hd__nand2_1", pin = "B", side = { A = 1 }, load_ff = 2.0 }]

[[case]]
name = "try_nand2_mis"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 2.0
input = [{ pin = "A", edge = "fall", slew_ps = 50.0, offset_ps = 0.0 },
         { pin = "B", edge = "fall", slew_ps = 70.0, offset_ps = 30.0 }]
net = { kind = "ladder", r_ohm = 500.0, c_ff = 10.0, sections = 4 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "B", side = { A = 0, C = 0 }, load_ff = 3.0 }]

[[case]]
name = "try_a22oi_none"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 6.0
input = [{ pin = "A1", edge = "rise", slew_ps = 200.0, offset_ps = 0.0 }]
net = { kind = "none" }
