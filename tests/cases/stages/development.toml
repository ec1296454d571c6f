# written by `python -m irstage.stagedraw --seed 4409 --prefix dev --development --avoid tests/cases/stages/tried.toml` from the tt models; drawn once, never redrawn to pass

[[case]]
name = "dev01"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.6180
input = [{ pin = "A", edge = "rise", slew_ps = 6.951, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev02"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 431.0402
input = [{ pin = "A", edge = "fall", slew_ps = 6.982, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev03"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.7993
input = [{ pin = "A", edge = "rise", slew_ps = 1105.855, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev04"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 373.6524
input = [{ pin = "A", edge = "fall", slew_ps = 1027.562, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev05"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 99.0056
input = [{ pin = "A", edge = "fall", slew_ps = 7.456, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 409.59, c_ff = 185.5540, sections = 4 }
receiver = [{ cell = "sky130_fd_sc_hd__nand2_1", pin = "B", side = { A = 1 }, load_ff = 14.3529 },
            { cell = "sky130_fd_sc_hd__mux2i_1", pin = "S", side = { A0 = 1, A1 = 0 }, load_ff = 1.1637 }]

[[case]]
name = "dev06"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 1.1365
input = [{ pin = "A", edge = "rise", slew_ps = 8.189, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 1084.61, c_ff = 0.9547, sections = 5 }
receiver = [{ cell = "sky130_fd_sc_hd__nand2_1", pin = "B", side = { A = 1 }, load_ff = 3.1054 },
            { cell = "sky130_fd_sc_hd__mux2i_1", pin = "S", side = { A0 = 1, A1 = 0 }, load_ff = 3.0125 }]

[[case]]
name = "dev07"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.6950
input = [{ pin = "A", edge = "rise", slew_ps = 5.876, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev08"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 88.7396
input = [{ pin = "A", edge = "fall", slew_ps = 6.591, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev09"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.6602
input = [{ pin = "B", edge = "rise", slew_ps = 1141.754, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev10"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 98.8332
input = [{ pin = "B", edge = "fall", slew_ps = 1016.062, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev11"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 21.5317
input = [{ pin = "B", edge = "fall", slew_ps = 19.321, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 3.6059, r_ohm = 77.59, c2_ff = 13.3630 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 2.9663 }]

[[case]]
name = "dev12"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 1.9597
input = [{ pin = "B", edge = "rise", slew_ps = 21.528, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 0.7287, r_ohm = 68.99, c2_ff = 1.1766 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 2.1036 }]

[[case]]
name = "dev13"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 28.2089
input = [{ pin = "A", edge = "rise", slew_ps = 13.492, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 1358.465, offset_ps = 22.690 }]
net = { kind = "pi", c1_ff = 10.1993, r_ohm = 952.87, c2_ff = 10.5912 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 18.3230 }]

[[case]]
name = "dev14"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 20.4671
input = [{ pin = "A", edge = "rise", slew_ps = 819.280, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 85.074, offset_ps = 58.257 }]
net = { kind = "pi", c1_ff = 3.0581, r_ohm = 346.77, c2_ff = 6.4495 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 2.2692 }]

[[case]]
name = "dev15"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 13.1747
input = [{ pin = "A", edge = "fall", slew_ps = 35.426, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 353.281, offset_ps = -23.174 }]
net = { kind = "pi", c1_ff = 4.8283, r_ohm = 830.90, c2_ff = 12.4306 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 4.1322 }]

[[case]]
name = "dev16"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 11.5314
input = [{ pin = "A", edge = "fall", slew_ps = 13.777, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 46.316, offset_ps = 54.553 }]
net = { kind = "pi", c1_ff = 6.2882, r_ohm = 170.20, c2_ff = 16.5299 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 13.6333 }]

[[case]]
name = "dev17"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 23.4674
input = [{ pin = "A", edge = "fall", slew_ps = 80.864, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 11.550, offset_ps = -13.882 }]
net = { kind = "pi", c1_ff = 12.9185, r_ohm = 425.36, c2_ff = 16.2990 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 6.2318 }]

[[case]]
name = "dev18"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.5582
input = [{ pin = "A", edge = "rise", slew_ps = 7.284, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev19"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 30.6330
input = [{ pin = "A", edge = "fall", slew_ps = 5.563, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev20"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.6648
input = [{ pin = "B", edge = "rise", slew_ps = 1096.655, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev21"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 38.5757
input = [{ pin = "B", edge = "fall", slew_ps = 1178.052, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev22"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 3.9137
input = [{ pin = "C", edge = "rise", slew_ps = 813.080, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 283.10, c_ff = 9.3813, sections = 6 }
receiver = [{ cell = "sky130_fd_sc_hd__a22oi_1", pin = "B2", side = { A1 = 0, A2 = 0, B1 = 1 }, load_ff = 14.6678 },
            { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", side = { B = 1 }, load_ff = 9.8283 }]

[[case]]
name = "dev23"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 9.8632
input = [{ pin = "C", edge = "fall", slew_ps = 6.235, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 245.77, c_ff = 22.7857, sections = 6 }
receiver = [{ cell = "sky130_fd_sc_hd__a22oi_1", pin = "B2", side = { A1 = 1, A2 = 0, B1 = 1 }, load_ff = 12.4303 },
            { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", side = { B = 1 }, load_ff = 18.6014 }]

[[case]]
name = "dev24"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 11.8411
input = [{ pin = "A", edge = "fall", slew_ps = 25.007, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 593.70, c_ff = 22.6111, sections = 4 }
receiver = [{ cell = "sky130_fd_sc_hd__a22oi_1", pin = "B2", side = { A1 = 1, A2 = 0, B1 = 1 }, load_ff = 2.4285 },
            { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", side = { B = 1 }, load_ff = 4.4002 }]

[[case]]
name = "dev25"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 0.5405
input = [{ pin = "A1", edge = "rise", slew_ps = 7.360, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev26"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 55.6274
input = [{ pin = "A1", edge = "fall", slew_ps = 5.716, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev27"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 0 }
load_ff = 0.7063
input = [{ pin = "A2", edge = "rise", slew_ps = 1101.286, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev28"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 0 }
load_ff = 46.9073
input = [{ pin = "A2", edge = "fall", slew_ps = 1300.504, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev29"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0, B2 = 1 }
load_ff = 32.0598
input = [{ pin = "B1", edge = "rise", slew_ps = 48.001, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 7.2964, r_ohm = 456.71, c2_ff = 11.4189 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 11.3340 }]

[[case]]
name = "dev30"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B2 = 1 }
load_ff = 0.2302
input = [{ pin = "B1", edge = "fall", slew_ps = 82.305, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 0.7710, r_ohm = 331.13, c2_ff = 0.7802 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 1.1802 }]

[[case]]
name = "dev31"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0, B1 = 1 }
load_ff = 1.6205
input = [{ pin = "B2", edge = "rise", slew_ps = 31.672, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 1.0881, r_ohm = 232.22, c2_ff = 1.0255 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 5.0677 }]

[[case]]
name = "dev32"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B1 = 1 }
load_ff = 12.6323
input = [{ pin = "B2", edge = "fall", slew_ps = 481.436, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 14.2980, r_ohm = 151.52, c2_ff = 25.3747 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 1.7833 }]

[[case]]
name = "dev33"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 1 }
load_ff = 19.4114
input = [{ pin = "A1", edge = "rise", slew_ps = 21.183, offset_ps = 0.000 },
         { pin = "A2", edge = "rise", slew_ps = 11.496, offset_ps = -46.197 }]
net = { kind = "pi", c1_ff = 4.3573, r_ohm = 431.00, c2_ff = 12.4248 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 6.4519 }]

[[case]]
name = "dev34"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 1, B2 = 0 }
load_ff = 2.7345
input = [{ pin = "A1", edge = "fall", slew_ps = 13.044, offset_ps = 0.000 },
         { pin = "A2", edge = "fall", slew_ps = 373.777, offset_ps = -25.848 }]
net = { kind = "pi", c1_ff = 4.2908, r_ohm = 159.41, c2_ff = 5.7702 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 1.1654 }]

[[case]]
name = "dev35"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 1.6490
input = [{ pin = "A1", edge = "rise", slew_ps = 55.831, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 757.326, offset_ps = 23.718 }]
net = { kind = "pi", c1_ff = 0.6057, r_ohm = 703.18, c2_ff = 2.3425 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 9.2077 }]

[[case]]
name = "dev36"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 15.4818
input = [{ pin = "A1", edge = "fall", slew_ps = 48.030, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 545.300, offset_ps = 45.441 }]
net = { kind = "pi", c1_ff = 6.0778, r_ohm = 115.48, c2_ff = 8.0867 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 9.5692 }]

[[case]]
name = "dev37"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.6016
input = [{ pin = "A0", edge = "rise", slew_ps = 6.900, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev38"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 48.4634
input = [{ pin = "A0", edge = "fall", slew_ps = 5.938, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev39"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, S = 1 }
load_ff = 0.5667
input = [{ pin = "A1", edge = "rise", slew_ps = 1341.629, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev40"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 54.7751
input = [{ pin = "A1", edge = "fall", slew_ps = 1146.560, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev41"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 2.6105
input = [{ pin = "S", edge = "rise", slew_ps = 147.776, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 622.92, c_ff = 1.4233, sections = 4 }
receiver = [{ cell = "sky130_fd_sc_hd__einvp_1", pin = "A", side = { TE = 1 }, load_ff = 1.1152 },
            { cell = "sky130_fd_sc_hd__a22oi_1", pin = "A1", side = { A2 = 1, B1 = 0, B2 = 0 }, load_ff = 2.8944 }]

[[case]]
name = "dev42"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 17.3256
input = [{ pin = "S", edge = "fall", slew_ps = 15.893, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 1009.76, c_ff = 11.2821, sections = 5 }
receiver = [{ cell = "sky130_fd_sc_hd__einvp_1", pin = "A", side = { TE = 1 }, load_ff = 2.7659 },
            { cell = "sky130_fd_sc_hd__a22oi_1", pin = "A1", side = { A2 = 1, B1 = 0, B2 = 1 }, load_ff = 5.8749 }]

[[case]]
name = "dev43"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, A1 = 0 }
load_ff = 1.2386
input = [{ pin = "S", edge = "fall", slew_ps = 1315.791, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 1700.89, c_ff = 0.9622, sections = 5 }
receiver = [{ cell = "sky130_fd_sc_hd__einvp_1", pin = "A", side = { TE = 1 }, load_ff = 6.2479 },
            { cell = "sky130_fd_sc_hd__a22oi_1", pin = "A1", side = { A2 = 1, B1 = 0, B2 = 1 }, load_ff = 3.4097 }]

[[case]]
name = "dev44"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6941
input = [{ pin = "A", edge = "rise", slew_ps = 6.033, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev45"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 54.3607
input = [{ pin = "A", edge = "fall", slew_ps = 7.292, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev46"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6840
input = [{ pin = "A", edge = "rise", slew_ps = 1205.354, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev47"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 50.0186
input = [{ pin = "A", edge = "fall", slew_ps = 1160.006, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "dev48"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 23.7518
input = [{ pin = "A", edge = "fall", slew_ps = 40.154, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 7.8500, r_ohm = 218.54, c2_ff = 6.9573 }
receiver = [{ cell = "sky130_fd_sc_hd__mux2i_1", pin = "A0", side = { A1 = 1, S = 0 }, load_ff = 2.0498 },
            { cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 1.3537 }]

[[case]]
name = "dev49"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 4.4169
input = [{ pin = "A", edge = "rise", slew_ps = 491.190, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 3.4981, r_ohm = 59.66, c2_ff = 2.3597 }
receiver = [{ cell = "sky130_fd_sc_hd__mux2i_1", pin = "A0", side = { A1 = 0, S = 0 }, load_ff = 1.2485 },
            { cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 3.8933 }]
