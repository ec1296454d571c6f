[[corner]]
name = "nocorner"
process = "tt"
vdd = 1.8
temp = 25
