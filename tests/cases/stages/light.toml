# written by `python -m irstage.stagedraw --light --seed 3407 --prefix light`; fixed slews and loads, side states drawn once

[[case]]
name = "light01"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 0.5000
input = [{ pin = "A1", edge = "rise", slew_ps = 167.200, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light02"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 0.6200
input = [{ pin = "A1", edge = "rise", slew_ps = 140.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light03"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 0.5000
input = [{ pin = "A1", edge = "rise", slew_ps = 167.200, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light04"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1 }
load_ff = 0.8000
input = [{ pin = "B1", edge = "fall", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 120.000, offset_ps = -20.000 }]
net = { kind = "none" }

[[case]]
name = "light05"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light06"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.5000
input = [{ pin = "A", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light07"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light08"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light09"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.5000
input = [{ pin = "A", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light10"
corner = "tt"
driver = "sky130_fd_sc_hd__inv_4"
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light11"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light12"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.5000
input = [{ pin = "A", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light13"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light14"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light15"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.5000
input = [{ pin = "A", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light16"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { B = 1 }
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light17"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.6000
input = [{ pin = "B", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light18"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.5000
input = [{ pin = "B", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light19"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.6000
input = [{ pin = "B", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light20"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.6000
input = [{ pin = "B", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light21"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.5000
input = [{ pin = "B", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light22"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
side = { A = 1 }
load_ff = 0.6000
input = [{ pin = "B", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light23"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light24"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.5000
input = [{ pin = "A", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light25"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light26"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light27"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.5000
input = [{ pin = "A", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light28"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { B = 0, C = 0 }
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light29"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.6000
input = [{ pin = "B", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light30"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.5000
input = [{ pin = "B", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light31"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.6000
input = [{ pin = "B", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light32"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.6000
input = [{ pin = "B", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light33"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.5000
input = [{ pin = "B", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light34"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, C = 0 }
load_ff = 0.6000
input = [{ pin = "B", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light35"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.6000
input = [{ pin = "C", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light36"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.5000
input = [{ pin = "C", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light37"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.6000
input = [{ pin = "C", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light38"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.6000
input = [{ pin = "C", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light39"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.5000
input = [{ pin = "C", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light40"
corner = "tt"
driver = "sky130_fd_sc_hd__nor3_1"
side = { A = 0, B = 0 }
load_ff = 0.6000
input = [{ pin = "C", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light41"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light42"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 0 }
load_ff = 0.5000
input = [{ pin = "A1", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light43"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 1, B2 = 0 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light44"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light45"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0, B2 = 1 }
load_ff = 0.5000
input = [{ pin = "A1", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light46"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 1, B2 = 0 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light47"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1, B2 = 0 }
load_ff = 0.6000
input = [{ pin = "A2", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light48"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1, B2 = 0 }
load_ff = 0.5000
input = [{ pin = "A2", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light49"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 0 }
load_ff = 0.6000
input = [{ pin = "A2", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light50"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 0 }
load_ff = 0.6000
input = [{ pin = "A2", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light51"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 0 }
load_ff = 0.5000
input = [{ pin = "A2", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light52"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "A2", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light53"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "B1", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light54"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B2 = 1 }
load_ff = 0.5000
input = [{ pin = "B1", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light55"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "B1", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light56"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "B1", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light57"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1, B2 = 1 }
load_ff = 0.5000
input = [{ pin = "B1", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light58"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "B1", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light59"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0, B1 = 1 }
load_ff = 0.6000
input = [{ pin = "B2", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light60"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B1 = 1 }
load_ff = 0.5000
input = [{ pin = "B2", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light61"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1, B1 = 1 }
load_ff = 0.6000
input = [{ pin = "B2", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light62"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0, B1 = 1 }
load_ff = 0.6000
input = [{ pin = "B2", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light63"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B1 = 1 }
load_ff = 0.5000
input = [{ pin = "B2", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light64"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 0, B1 = 1 }
load_ff = 0.6000
input = [{ pin = "B2", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light65"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.6000
input = [{ pin = "A0", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light66"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.5000
input = [{ pin = "A0", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light67"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.6000
input = [{ pin = "A0", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light68"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.6000
input = [{ pin = "A0", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light69"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.5000
input = [{ pin = "A0", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light70"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A1 = 0, S = 0 }
load_ff = 0.6000
input = [{ pin = "A0", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light71"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light72"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, S = 1 }
load_ff = 0.5000
input = [{ pin = "A1", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light73"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, S = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light74"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light75"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, S = 1 }
load_ff = 0.5000
input = [{ pin = "A1", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light76"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, S = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light77"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 1, A1 = 0 }
load_ff = 0.6000
input = [{ pin = "S", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light78"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 0.5000
input = [{ pin = "S", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light79"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 0.6000
input = [{ pin = "S", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light80"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 0.6000
input = [{ pin = "S", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light81"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 0.5000
input = [{ pin = "S", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light82"
corner = "tt"
driver = "sky130_fd_sc_hd__mux2i_1"
side = { A0 = 0, A1 = 1 }
load_ff = 0.6000
input = [{ pin = "S", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light83"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light84"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.5000
input = [{ pin = "A", edge = "rise", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light85"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light86"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 36.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light87"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.5000
input = [{ pin = "A", edge = "fall", slew_ps = 150.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light88"
corner = "tt"
driver = "sky130_fd_sc_hd__einvp_1"
side = { TE = 1 }
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 500.000, offset_ps = 0.000 }]
net = { kind = "none" }

[[case]]
name = "light89"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.6000
input = [{ pin = "A", edge = "rise", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B", edge = "rise", slew_ps = 120.000, offset_ps = 25.000 }]
net = { kind = "none" }

[[case]]
name = "light90"
corner = "tt"
driver = "sky130_fd_sc_hd__nand2_1"
load_ff = 0.6000
input = [{ pin = "A", edge = "fall", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B", edge = "fall", slew_ps = 120.000, offset_ps = 25.000 }]
net = { kind = "none" }

[[case]]
name = "light91"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "rise", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "A2", edge = "rise", slew_ps = 120.000, offset_ps = 25.000 }]
net = { kind = "none" }

[[case]]
name = "light92"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { B1 = 0, B2 = 0 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "fall", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "A2", edge = "fall", slew_ps = 120.000, offset_ps = 25.000 }]
net = { kind = "none" }

[[case]]
name = "light93"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, A2 = 1 }
load_ff = 0.6000
input = [{ pin = "B1", edge = "rise", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 120.000, offset_ps = -25.000 }]
net = { kind = "none" }

[[case]]
name = "light94"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, A2 = 0 }
load_ff = 0.6000
input = [{ pin = "B1", edge = "fall", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 120.000, offset_ps = -25.000 }]
net = { kind = "none" }

[[case]]
name = "light95"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "rise", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 120.000, offset_ps = 25.000 }]
net = { kind = "none" }

[[case]]
name = "light96"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "fall", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 120.000, offset_ps = 25.000 }]
net = { kind = "none" }

[[case]]
name = "light97"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 1 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "rise", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 120.000, offset_ps = -25.000 }]
net = { kind = "none" }

[[case]]
name = "light98"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A2 = 1, B1 = 0 }
load_ff = 0.6000
input = [{ pin = "A1", edge = "fall", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 120.000, offset_ps = -25.000 }]
net = { kind = "none" }

[[case]]
name = "light99"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "A2", edge = "rise", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B1", edge = "rise", slew_ps = 120.000, offset_ps = 25.000 }]
net = { kind = "none" }

[[case]]
name = "light100"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 0, B2 = 1 }
load_ff = 0.6000
input = [{ pin = "A2", edge = "fall", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B1", edge = "fall", slew_ps = 120.000, offset_ps = 25.000 }]
net = { kind = "none" }

[[case]]
name = "light101"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 1 }
load_ff = 0.6000
input = [{ pin = "A2", edge = "rise", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B2", edge = "rise", slew_ps = 120.000, offset_ps = -25.000 }]
net = { kind = "none" }

[[case]]
name = "light102"
corner = "tt"
driver = "sky130_fd_sc_hd__a22oi_1"
side = { A1 = 1, B1 = 0 }
load_ff = 0.6000
input = [{ pin = "A2", edge = "fall", slew_ps = 120.000, offset_ps = 0.000 },
         { pin = "B2", edge = "fall", slew_ps = 120.000, offset_ps = -25.000 }]
net = { kind = "none" }
