# written by `python -m irstage.stagedraw --more --seed 8802 --first 59 --avoid tests/cases/stages/tried.toml --avoid tests/cases/stages/development.toml` from the tt models; drawn once, never redrawn to pass

[[case]]
name = "gate59"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.7495
input = [{ pin = "A", edge = "fall", slew_ps = 5.329, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate60"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 361.3709
input = [{ pin = "A", edge = "rise", slew_ps = 5.420, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate61"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.7378
input = [{ pin = "A", edge = "fall", slew_ps = 1066.520, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate62"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 391.8471
input = [{ pin = "A", edge = "rise", slew_ps = 1071.269, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate63"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.5836
input = [{ pin = "B", edge = "fall", slew_ps = 5.378, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate64"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 110.0811
input = [{ pin = "A", edge = "rise", slew_ps = 6.725, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate65"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.7306
input = [{ pin = "B", edge = "fall", slew_ps = 1269.361, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate66"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 105.8478
input = [{ pin = "A", edge = "rise", slew_ps = 1260.421, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate67"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.5867
input = [{ pin = "B", edge = "fall", slew_ps = 5.367, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate68"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 34.6720
input = [{ pin = "C", edge = "rise", slew_ps = 5.357, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate69"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.6438
input = [{ pin = "A", edge = "fall", slew_ps = 1392.967, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate70"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 34.5095
input = [{ pin = "B", edge = "rise", slew_ps = 1403.155, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate71"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 1 }
load_ff = 0.5840
input = [{ pin = "A2", edge = "fall", slew_ps = 5.406, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate72"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0, B2 = 1 }
load_ff = 43.5944
input = [{ pin = "B1", edge = "rise", slew_ps = 6.726, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate73"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1, B1 = 1 }
load_ff = 0.6412
input = [{ pin = "B2", edge = "fall", slew_ps = 1272.557, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate74"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 1, B2 = 0 }
load_ff = 44.1993
input = [{ pin = "A1", edge = "rise", slew_ps = 1066.763, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate75"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 0.6426
input = [{ pin = "A1", edge = "fall", slew_ps = 5.359, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate76"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 43.4577
input = [{ pin = "S", edge = "rise", slew_ps = 5.387, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate77"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 1, S = 0 }
load_ff = 0.5799
input = [{ pin = "A0", edge = "fall", slew_ps = 1404.725, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate78"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, S = 1 }
load_ff = 44.8702
input = [{ pin = "A1", edge = "rise", slew_ps = 1258.781, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate79"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6462
input = [{ pin = "A", edge = "fall", slew_ps = 6.736, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate80"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 51.0944
input = [{ pin = "A", edge = "rise", slew_ps = 5.404, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate81"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.5786
input = [{ pin = "A", edge = "fall", slew_ps = 1057.907, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate82"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 45.0967
input = [{ pin = "A", edge = "rise", slew_ps = 1052.368, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate83"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.5810
input = [{ pin = "A", edge = "rise", slew_ps = 5.354, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 6.745, offset_ps = -3.332 }]
net = { kind = "none" }

[[case]]
name = "gate84"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 112.7700
input = [{ pin = "A", edge = "fall", slew_ps = 5.414, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 5.339, offset_ps = -4.989 }]
net = { kind = "none" }

[[case]]
name = "gate85"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.5846
input = [{ pin = "A", edge = "rise", slew_ps = 1272.808, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 1056.716, offset_ps = 0.230 }]
net = { kind = "none" }

[[case]]
name = "gate86"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 86.7323
input = [{ pin = "A", edge = "fall", slew_ps = 1274.103, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 1059.689, offset_ps = 4.386 }]
net = { kind = "none" }

[[case]]
name = "gate87"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1 }
load_ff = 0.1800
input = [{ pin = "B1", edge = "rise", slew_ps = 182.002, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 63.679, offset_ps = 7.986 }]
net = { kind = "pi", c1_ff = 0.3186, r_ohm = 919.55, c2_ff = 0.2867 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 6.2914 }]

[[case]]
name = "gate88"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0 }
load_ff = 2.2586
input = [{ pin = "B1", edge = "fall", slew_ps = 116.971, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 9.647, offset_ps = 1.747 }]
net = { kind = "pi", c1_ff = 2.1845, r_ohm = 51.20, c2_ff = 6.9270 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 19.3471 }]

[[case]]
name = "gate89"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0 }
load_ff = 21.0976
input = [{ pin = "B1", edge = "rise", slew_ps = 311.794, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 43.268, offset_ps = -29.549 }]
net = { kind = "pi", c1_ff = 3.0516, r_ohm = 965.58, c2_ff = 9.5532 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 6.2949 }]

[[case]]
name = "gate90"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0 }
load_ff = 0.5288
input = [{ pin = "A1", edge = "fall", slew_ps = 32.456, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 98.187, offset_ps = -34.354 }]
net = { kind = "pi", c1_ff = 0.5427, r_ohm = 975.63, c2_ff = 0.8328 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 15.6066 }]

[[case]]
name = "gate91"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 0, B1 = 1 }
load_ff = 1.1815
input = [{ pin = "A1", edge = "rise", slew_ps = 446.186, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 10.317, offset_ps = 59.574 }]
net = { kind = "pi", c1_ff = 0.3466, r_ohm = 188.33, c2_ff = 0.4632 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 2.4475 }]

[[case]]
name = "gate92"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 0, B1 = 1 }
load_ff = 17.6992
input = [{ pin = "A1", edge = "fall", slew_ps = 311.615, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 9.539, offset_ps = -7.260 }]
net = { kind = "pi", c1_ff = 8.2245, r_ohm = 170.28, c2_ff = 5.6204 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 1.3804 }]

[[case]]
name = "gate93"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, B2 = 1 }
load_ff = 1.3260
input = [{ pin = "A2", edge = "rise", slew_ps = 420.877, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 9.495, offset_ps = 13.497 }]
net = { kind = "pi", c1_ff = 2.1535, r_ohm = 74.61, c2_ff = 1.8795 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 16.4397 }]

[[case]]
name = "gate94"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B2 = 0 }
load_ff = 5.8202
input = [{ pin = "A2", edge = "fall", slew_ps = 74.415, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 312.177, offset_ps = -49.065 }]
net = { kind = "pi", c1_ff = 7.2218, r_ohm = 430.98, c2_ff = 6.2383 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 15.4191 }]

[[case]]
name = "gate95"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, B2 = 1 }
load_ff = 4.6477
input = [{ pin = "A2", edge = "rise", slew_ps = 14.672, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 182.157, offset_ps = 33.045 }]
net = { kind = "pi", c1_ff = 2.1069, r_ohm = 253.30, c2_ff = 2.9384 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 4.3538 }]

[[case]]
name = "gate96"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, B1 = 1 }
load_ff = 6.1596
input = [{ pin = "A2", edge = "fall", slew_ps = 239.636, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 41.833, offset_ps = 13.903 }]
net = { kind = "pi", c1_ff = 2.6182, r_ohm = 90.54, c2_ff = 2.4231 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 15.1124 }]

[[case]]
name = "gate97"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0 }
load_ff = 0.2444
input = [{ pin = "A2", edge = "rise", slew_ps = 927.141, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 130.207, offset_ps = 39.732 }]
net = { kind = "pi", c1_ff = 1.0088, r_ohm = 97.79, c2_ff = 0.8653 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 3.8831 }]

[[case]]
name = "gate98"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0 }
load_ff = 0.4685
input = [{ pin = "A2", edge = "fall", slew_ps = 182.446, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 39.325, offset_ps = -20.208 }]
net = { kind = "pi", c1_ff = 0.1600, r_ohm = 118.02, c2_ff = 0.5542 }
receiver = [{ cell = "sky130_fd_sc_hd__nor3_1", pin = "C", side = { A = 0, B = 0 }, load_ff = 1.9342 }]

[[case]]
name = "gate99"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, B1 = 1 }
load_ff = 0.5801
input = [{ pin = "A2", edge = "rise", slew_ps = 5.422, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 5.330, offset_ps = -1.365 }]
net = { kind = "none" }

[[case]]
name = "gate100"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1 }
load_ff = 44.9643
input = [{ pin = "A2", edge = "fall", slew_ps = 5.360, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 5.386, offset_ps = -1.632 }]
net = { kind = "none" }

[[case]]
name = "gate101"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1 }
load_ff = 0.6468
input = [{ pin = "A2", edge = "rise", slew_ps = 1402.496, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 1070.810, offset_ps = -0.494 }]
net = { kind = "none" }

[[case]]
name = "gate102"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 0 }
load_ff = 45.2781
input = [{ pin = "A1", edge = "fall", slew_ps = 1393.125, offset_ps = 0.000 },
         { pin = "A2", edge = "fall", slew_ps = 1051.768, offset_ps = -2.493 }]
net = { kind = "none" }
