[characterisation]
pin_capacitance_pct = "five"
pin_capacitance_ff = true
current_unseen_pct_of_peak = 2.0

[stage]
transistor_pct = 5
