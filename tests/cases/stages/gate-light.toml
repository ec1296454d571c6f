# written by `python -m irstage.stagedraw --light-gate --seed 8803 --first 103 --avoid tests/cases/stages/tried.toml --avoid tests/cases/stages/development.toml --avoid tests/cases/stages/light.toml` from the tt models; drawn once, never redrawn to pass

[[case]]
name = "gate103"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.7242
input = [{ pin = "A", edge = "rise", slew_ps = 470.790, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate104"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.8311
input = [{ pin = "A", edge = "fall", slew_ps = 423.874, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate105"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.5836
input = [{ pin = "A", edge = "rise", slew_ps = 390.215, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate106"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.7210
input = [{ pin = "A", edge = "fall", slew_ps = 143.562, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate107"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.7362
input = [{ pin = "B", edge = "rise", slew_ps = 387.052, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate108"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.7208
input = [{ pin = "B", edge = "fall", slew_ps = 52.186, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate109"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.6425
input = [{ pin = "A", edge = "rise", slew_ps = 466.658, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate110"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.6461
input = [{ pin = "A", edge = "fall", slew_ps = 607.856, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate111"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.6428
input = [{ pin = "B", edge = "rise", slew_ps = 52.127, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate112"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.5869
input = [{ pin = "B", edge = "fall", slew_ps = 26.896, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate113"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.5799
input = [{ pin = "C", edge = "rise", slew_ps = 427.548, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate114"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.6330
input = [{ pin = "C", edge = "fall", slew_ps = 156.254, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate115"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 1, B2 = 0 }
load_ff = 0.6389
input = [{ pin = "A1", edge = "rise", slew_ps = 204.367, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate116"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 0 }
load_ff = 0.6447
input = [{ pin = "A1", edge = "fall", slew_ps = 290.800, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate117"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1, B2 = 0 }
load_ff = 0.5786
input = [{ pin = "A2", edge = "rise", slew_ps = 124.906, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate118"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 0 }
load_ff = 0.5851
input = [{ pin = "A2", edge = "fall", slew_ps = 598.911, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate119"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B2 = 1 }
load_ff = 0.6359
input = [{ pin = "B1", edge = "rise", slew_ps = 20.099, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate120"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B2 = 1 }
load_ff = 0.5829
input = [{ pin = "B1", edge = "fall", slew_ps = 96.340, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate121"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1, B1 = 1 }
load_ff = 0.6464
input = [{ pin = "B2", edge = "rise", slew_ps = 65.229, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate122"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B1 = 1 }
load_ff = 0.6400
input = [{ pin = "B2", edge = "fall", slew_ps = 66.489, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate123"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 1, S = 0 }
load_ff = 0.5868
input = [{ pin = "A0", edge = "rise", slew_ps = 104.623, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate124"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 1, S = 0 }
load_ff = 0.5875
input = [{ pin = "A0", edge = "fall", slew_ps = 559.959, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate125"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 0.5854
input = [{ pin = "A1", edge = "rise", slew_ps = 38.170, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate126"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 0.5820
input = [{ pin = "A1", edge = "fall", slew_ps = 438.338, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate127"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, A1 = 0 }
load_ff = 0.5824
input = [{ pin = "S", edge = "rise", slew_ps = 33.397, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate128"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 0.6364
input = [{ pin = "S", edge = "fall", slew_ps = 67.090, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate129"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6379
input = [{ pin = "A", edge = "rise", slew_ps = 387.702, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate130"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.5829
input = [{ pin = "A", edge = "fall", slew_ps = 123.663, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "gate131"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.7411
input = [{ pin = "A", edge = "rise", slew_ps = 33.009, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 558.972, offset_ps = 20.779 }]
net = { kind = "none" }

[[case]]
name = "gate132"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.7373
input = [{ pin = "A", edge = "fall", slew_ps = 435.789, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 174.425, offset_ps = -44.786 }]
net = { kind = "none" }

[[case]]
name = "gate133"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 1 }
load_ff = 0.5866
input = [{ pin = "A1", edge = "rise", slew_ps = 127.246, offset_ps = 0.000 },
         { pin = "A2", edge = "rise", slew_ps = 191.231, offset_ps = -2.836 }]
net = { kind = "none" }

[[case]]
name = "gate134"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 1 }
load_ff = 0.6420
input = [{ pin = "A1", edge = "fall", slew_ps = 251.286, offset_ps = 0.000 },
         { pin = "A2", edge = "fall", slew_ps = 360.401, offset_ps = 35.298 }]
net = { kind = "none" }

[[case]]
name = "gate135"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1 }
load_ff = 0.6461
input = [{ pin = "B1", edge = "rise", slew_ps = 174.061, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 606.611, offset_ps = -6.197 }]
net = { kind = "none" }

[[case]]
name = "gate136"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0 }
load_ff = 0.6437
input = [{ pin = "B1", edge = "fall", slew_ps = 292.080, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 24.298, offset_ps = 13.714 }]
net = { kind = "none" }

[[case]]
name = "gate137"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 0.6380
input = [{ pin = "A1", edge = "rise", slew_ps = 115.441, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 97.981, offset_ps = 3.722 }]
net = { kind = "none" }

[[case]]
name = "gate138"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 0.6411
input = [{ pin = "A1", edge = "fall", slew_ps = 62.968, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 126.381, offset_ps = -18.369 }]
net = { kind = "none" }

[[case]]
name = "gate139"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 1 }
load_ff = 0.5799
input = [{ pin = "A1", edge = "rise", slew_ps = 188.390, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 61.944, offset_ps = 6.599 }]
net = { kind = "none" }

[[case]]
name = "gate140"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0 }
load_ff = 0.6457
input = [{ pin = "A1", edge = "fall", slew_ps = 444.776, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 585.606, offset_ps = 31.573 }]
net = { kind = "none" }

[[case]]
name = "gate141"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, B2 = 1 }
load_ff = 0.6464
input = [{ pin = "A2", edge = "rise", slew_ps = 111.434, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 27.837, offset_ps = -5.489 }]
net = { kind = "none" }

[[case]]
name = "gate142"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B2 = 1 }
load_ff = 0.6466
input = [{ pin = "A2", edge = "fall", slew_ps = 435.180, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 98.273, offset_ps = -53.845 }]
net = { kind = "none" }

[[case]]
name = "gate143"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1 }
load_ff = 0.6466
input = [{ pin = "A2", edge = "rise", slew_ps = 22.323, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 24.332, offset_ps = 20.516 }]
net = { kind = "none" }

[[case]]
name = "gate144"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, B1 = 1 }
load_ff = 0.6412
input = [{ pin = "A2", edge = "fall", slew_ps = 558.456, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 114.027, offset_ps = 32.921 }]
net = { kind = "none" }
