# written by `python -m irstage.stagedraw --seed 8801 --avoid tests/cases/stages/tried.toml --avoid tests/cases/stages/development.toml` from the tt models; drawn once, never redrawn to pass

[[case]]
name = "gate01"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.5806
input = [{ pin = "A", edge = "rise", slew_ps = 5.438, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate02"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 351.1557
input = [{ pin = "A", edge = "fall", slew_ps = 6.758, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate03"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.5883
input = [{ pin = "A", edge = "rise", slew_ps = 1389.711, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate04"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 396.6450
input = [{ pin = "A", edge = "fall", slew_ps = 1050.352, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate05"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 81.8234
input = [{ pin = "A", edge = "fall", slew_ps = 314.277, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 457.60, c_ff = 60.2567, sections = 6 }
receiver = [{ cell = "sky130_fd_sc_hd__nand2_1", pin = "B", side = { A = 1 }, load_ff = 3.0140 },
            { cell = "sky130_fd_sc_hd__mux2i_1", pin = "S", side = { A0 = 1, A1 = 0 }, load_ff = 14.7005 }]

[[case]]
name = "gate06"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 21.9503
input = [{ pin = "A", edge = "rise", slew_ps = 77.583, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 287.94, c_ff = 117.3436, sections = 6 }
receiver = [{ cell = "sky130_fd_sc_hd__nand2_1", pin = "B", side = { A = 1 }, load_ff = 1.6996 },
            { cell = "sky130_fd_sc_hd__mux2i_1", pin = "S", side = { A0 = 1, A1 = 0 }, load_ff = 1.6323 }]

[[case]]
name = "gate07"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.7245
input = [{ pin = "A", edge = "rise", slew_ps = 5.364, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate08"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 90.6470
input = [{ pin = "A", edge = "fall", slew_ps = 5.381, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate09"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.7560
input = [{ pin = "B", edge = "rise", slew_ps = 1063.952, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate10"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 112.1527
input = [{ pin = "B", edge = "fall", slew_ps = 1392.502, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate11"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 4.1529
input = [{ pin = "B", edge = "fall", slew_ps = 7.961, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 1.1718, r_ohm = 696.45, c2_ff = 4.2235 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 17.6038 }]

[[case]]
name = "gate12"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 2.2372
input = [{ pin = "B", edge = "rise", slew_ps = 17.217, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 1.5042, r_ohm = 158.14, c2_ff = 3.7144 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 1.0483 }]

[[case]]
name = "gate13"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 19.4167
input = [{ pin = "A", edge = "rise", slew_ps = 443.054, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 266.123, offset_ps = 1.030 }]
net = { kind = "pi", c1_ff = 38.5122, r_ohm = 93.05, c2_ff = 41.8459 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 2.1840 }]

[[case]]
name = "gate14"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 15.3840
input = [{ pin = "A", edge = "rise", slew_ps = 10.709, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 316.440, offset_ps = -6.429 }]
net = { kind = "pi", c1_ff = 21.7253, r_ohm = 339.29, c2_ff = 31.6195 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 5.5822 }]

[[case]]
name = "gate15"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 6.8456
input = [{ pin = "A", edge = "rise", slew_ps = 421.121, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 364.839, offset_ps = 50.863 }]
net = { kind = "pi", c1_ff = 7.7969, r_ohm = 283.42, c2_ff = 5.7589 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 9.0218 }]

[[case]]
name = "gate16"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 3.0514
input = [{ pin = "A", edge = "fall", slew_ps = 235.496, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 466.966, offset_ps = 31.919 }]
net = { kind = "pi", c1_ff = 7.0426, r_ohm = 270.58, c2_ff = 8.6470 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 1.7020 }]

[[case]]
name = "gate17"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.6623
input = [{ pin = "A", edge = "fall", slew_ps = 17.295, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 122.424, offset_ps = 4.262 }]
net = { kind = "pi", c1_ff = 1.1943, r_ohm = 54.83, c2_ff = 1.3937 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 15.6010 }]

[[case]]
name = "gate18"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 5.9048
input = [{ pin = "A", edge = "fall", slew_ps = 29.877, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 421.767, offset_ps = -47.333 }]
net = { kind = "pi", c1_ff = 2.4520, r_ohm = 257.25, c2_ff = 5.0860 }
receiver = [{ cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 13.0093 }]

[[case]]
name = "gate19"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.6452
input = [{ pin = "A", edge = "rise", slew_ps = 5.430, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate20"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 34.7386
input = [{ pin = "A", edge = "fall", slew_ps = 5.349, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate21"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.5782
input = [{ pin = "B", edge = "rise", slew_ps = 1387.807, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate22"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 34.2497
input = [{ pin = "B", edge = "fall", slew_ps = 1393.711, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate23"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 1.2088
input = [{ pin = "C", edge = "rise", slew_ps = 28.333, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 1650.77, c_ff = 5.3180, sections = 5 }
receiver = [{ cell = "sky130_fd_sc_hd__a22oi_1", pin = "B2", side = { A1 = 0, A2 = 1, B1 = 1 }, load_ff = 13.1264 },
            { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", side = { B = 1 }, load_ff = 15.3899 }]

[[case]]
name = "gate24"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 4.7391
input = [{ pin = "C", edge = "fall", slew_ps = 532.160, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 1759.01, c_ff = 4.1058, sections = 6 }
receiver = [{ cell = "sky130_fd_sc_hd__a22oi_1", pin = "B2", side = { A1 = 1, A2 = 0, B1 = 1 }, load_ff = 1.3136 },
            { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", side = { B = 1 }, load_ff = 1.6529 }]

[[case]]
name = "gate25"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 3.9891
input = [{ pin = "A", edge = "fall", slew_ps = 30.423, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 171.61, c_ff = 1.8271, sections = 5 }
receiver = [{ cell = "sky130_fd_sc_hd__a22oi_1", pin = "B2", side = { A1 = 0, A2 = 1, B1 = 1 }, load_ff = 10.8104 },
            { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", side = { B = 1 }, load_ff = 1.1546 }]

[[case]]
name = "gate26"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 1, B2 = 0 }
load_ff = 0.6394
input = [{ pin = "A1", edge = "rise", slew_ps = 5.430, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate27"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 44.5644
input = [{ pin = "A1", edge = "fall", slew_ps = 5.448, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate28"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 1 }
load_ff = 0.6421
input = [{ pin = "A2", edge = "rise", slew_ps = 1052.151, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate29"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 0 }
load_ff = 43.6325
input = [{ pin = "A2", edge = "fall", slew_ps = 1389.610, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate30"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B2 = 1 }
load_ff = 10.1775
input = [{ pin = "B1", edge = "rise", slew_ps = 29.548, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 10.1093, r_ohm = 267.98, c2_ff = 21.3283 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 8.9998 }]

[[case]]
name = "gate31"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B2 = 1 }
load_ff = 12.7228
input = [{ pin = "B1", edge = "fall", slew_ps = 42.380, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 9.5828, r_ohm = 416.74, c2_ff = 21.1989 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 1.9711 }]

[[case]]
name = "gate32"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1, B1 = 1 }
load_ff = 0.6460
input = [{ pin = "B2", edge = "rise", slew_ps = 65.195, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 0.2563, r_ohm = 390.42, c2_ff = 0.2158 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 11.4463 }]

[[case]]
name = "gate33"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1, B1 = 1 }
load_ff = 5.8081
input = [{ pin = "B2", edge = "fall", slew_ps = 11.020, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 4.5875, r_ohm = 82.46, c2_ff = 14.3896 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 13.5780 }]

[[case]]
name = "gate34"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 1 }
load_ff = 1.9689
input = [{ pin = "A1", edge = "rise", slew_ps = 14.258, offset_ps = 0.000 },
         { pin = "A2", edge = "rise", slew_ps = 75.973, offset_ps = -52.242 }]
net = { kind = "pi", c1_ff = 1.9224, r_ohm = 420.77, c2_ff = 1.3506 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 2.3700 }]

[[case]]
name = "gate35"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 1 }
load_ff = 0.3623
input = [{ pin = "A1", edge = "rise", slew_ps = 54.673, offset_ps = 0.000 },
         { pin = "A2", edge = "rise", slew_ps = 105.134, offset_ps = 51.268 }]
net = { kind = "pi", c1_ff = 0.3908, r_ohm = 442.85, c2_ff = 1.1346 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 18.8586 }]

[[case]]
name = "gate36"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 1 }
load_ff = 3.7381
input = [{ pin = "A1", edge = "rise", slew_ps = 184.530, offset_ps = 0.000 },
         { pin = "A2", edge = "rise", slew_ps = 391.081, offset_ps = -36.907 }]
net = { kind = "pi", c1_ff = 2.2375, r_ohm = 89.91, c2_ff = 1.8441 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 4.9310 }]

[[case]]
name = "gate37"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 1, B2 = 0 }
load_ff = 0.9829
input = [{ pin = "A1", edge = "fall", slew_ps = 73.261, offset_ps = 0.000 },
         { pin = "A2", edge = "fall", slew_ps = 1261.313, offset_ps = -21.377 }]
net = { kind = "pi", c1_ff = 0.5537, r_ohm = 54.44, c2_ff = 0.3719 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 6.5785 }]

[[case]]
name = "gate38"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 1, B2 = 0 }
load_ff = 2.9221
input = [{ pin = "A1", edge = "fall", slew_ps = 447.119, offset_ps = 0.000 },
         { pin = "A2", edge = "fall", slew_ps = 111.611, offset_ps = -28.283 }]
net = { kind = "pi", c1_ff = 4.7464, r_ohm = 498.57, c2_ff = 3.2418 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 11.8901 }]

[[case]]
name = "gate39"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 1, B2 = 0 }
load_ff = 0.3581
input = [{ pin = "A1", edge = "fall", slew_ps = 26.660, offset_ps = 0.000 },
         { pin = "A2", edge = "fall", slew_ps = 194.626, offset_ps = 51.742 }]
net = { kind = "pi", c1_ff = 0.1314, r_ohm = 867.12, c2_ff = 0.1263 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 18.2202 }]

[[case]]
name = "gate40"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 3.6852
input = [{ pin = "A1", edge = "rise", slew_ps = 417.676, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 308.173, offset_ps = -21.041 }]
net = { kind = "pi", c1_ff = 2.1928, r_ohm = 117.09, c2_ff = 3.7141 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 16.2122 }]

[[case]]
name = "gate41"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 2.7834
input = [{ pin = "A1", edge = "rise", slew_ps = 418.709, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 30.460, offset_ps = 3.519 }]
net = { kind = "pi", c1_ff = 2.6062, r_ohm = 200.11, c2_ff = 4.0632 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 11.8886 }]

[[case]]
name = "gate42"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 3.9239
input = [{ pin = "A1", edge = "rise", slew_ps = 189.952, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 78.026, offset_ps = 15.473 }]
net = { kind = "pi", c1_ff = 1.9116, r_ohm = 382.01, c2_ff = 2.2100 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 1.1857 }]

[[case]]
name = "gate43"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 0.2685
input = [{ pin = "A1", edge = "fall", slew_ps = 10.413, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 62.720, offset_ps = 21.596 }]
net = { kind = "pi", c1_ff = 0.1470, r_ohm = 403.97, c2_ff = 0.1261 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 2.1060 }]

[[case]]
name = "gate44"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 5.2122
input = [{ pin = "A1", edge = "fall", slew_ps = 297.382, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 740.065, offset_ps = -53.934 }]
net = { kind = "pi", c1_ff = 1.9323, r_ohm = 407.39, c2_ff = 1.5636 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 5.6171 }]

[[case]]
name = "gate45"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 3.6541
input = [{ pin = "A1", edge = "fall", slew_ps = 565.048, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 113.470, offset_ps = -27.016 }]
net = { kind = "pi", c1_ff = 9.5885, r_ohm = 74.97, c2_ff = 9.5692 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 12.2563 }]

[[case]]
name = "gate46"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.6464
input = [{ pin = "A0", edge = "rise", slew_ps = 5.403, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate47"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 1, S = 0 }
load_ff = 45.2868
input = [{ pin = "A0", edge = "fall", slew_ps = 5.355, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate48"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, S = 1 }
load_ff = 0.6387
input = [{ pin = "A1", edge = "rise", slew_ps = 1070.480, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate49"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 43.7498
input = [{ pin = "A1", edge = "fall", slew_ps = 1273.311, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate50"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 3.4273
input = [{ pin = "S", edge = "rise", slew_ps = 18.214, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 335.76, c_ff = 19.1586, sections = 6 }
receiver = [{ cell = "sky130_fd_sc_hd__einvp_1", pin = "A", side = { TE = 1 }, load_ff = 14.4800 },
            { cell = "sky130_fd_sc_hd__a22oi_1", pin = "A1", side = { A2 = 1, B1 = 0, B2 = 1 }, load_ff = 19.5490 }]

[[case]]
name = "gate51"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 7.8508
input = [{ pin = "S", edge = "fall", slew_ps = 42.845, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 1591.20, c_ff = 7.6909, sections = 5 }
receiver = [{ cell = "sky130_fd_sc_hd__einvp_1", pin = "A", side = { TE = 1 }, load_ff = 1.2695 },
            { cell = "sky130_fd_sc_hd__a22oi_1", pin = "A1", side = { A2 = 1, B1 = 0, B2 = 1 }, load_ff = 3.6295 }]

[[case]]
name = "gate52"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 0.6338
input = [{ pin = "S", edge = "fall", slew_ps = 73.284, offset_ps = 0.000 }]
net = { kind = "ladder", r_ohm = 634.38, c_ff = 0.3185, sections = 4 }
receiver = [{ cell = "sky130_fd_sc_hd__einvp_1", pin = "A", side = { TE = 1 }, load_ff = 12.6852 },
            { cell = "sky130_fd_sc_hd__a22oi_1", pin = "A1", side = { A2 = 1, B1 = 0, B2 = 1 }, load_ff = 2.5286 }]

[[case]]
name = "gate53"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6400
input = [{ pin = "A", edge = "rise", slew_ps = 5.410, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate54"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 44.6744
input = [{ pin = "A", edge = "fall", slew_ps = 5.353, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate55"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6412
input = [{ pin = "A", edge = "rise", slew_ps = 1053.464, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate56"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 44.5563
input = [{ pin = "A", edge = "fall", slew_ps = 1271.184, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate57"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 6.6162
input = [{ pin = "A", edge = "fall", slew_ps = 175.571, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 3.0783, r_ohm = 549.74, c2_ff = 4.9108 }
receiver = [{ cell = "sky130_fd_sc_hd__mux2i_1", pin = "A0", side = { A1 = 0, S = 0 }, load_ff = 2.0738 },
            { cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 5.5996 }]

[[case]]
name = "gate58"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 7.8777
input = [{ pin = "A", edge = "rise", slew_ps = 669.766, offset_ps = 0.000 }]
net = { kind = "pi", c1_ff = 1.7219, r_ohm = 85.64, c2_ff = 2.2729 }
receiver = [{ cell = "sky130_fd_sc_hd__mux2i_1", pin = "A0", side = { A1 = 1, S = 0 }, load_ff = 1.3948 },
            { cell = "sky130_fd_sc_hd__inv_4", pin = "A", side = {  }, load_ff = 3.7979 }]
