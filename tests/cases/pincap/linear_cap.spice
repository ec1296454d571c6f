* two linear capacitors to ground and nothing else, for the pin charge measurement
.subckt linear_cap A B VGND
c_a A VGND 10f
c_b B VGND 4f
.ends
