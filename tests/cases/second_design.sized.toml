# A second design for the fast model's check, edited by hand from the first cut: M1 40 fingers, M3 20,
# RF 520 Ohm, RD 150 Ohm and a 110 um spiral.
name = "tia150_second"
photodiode_ff = 150
load_ff = 100
core = "common_source"

# core NMOS, gate at IN, drain at X
[devices.M1]
model = "sg13_lv_nmos"
finger_width_um = 2.0
fingers = 40
length_um = 0.13

# post-stage NMOS, gate at X, drain at OUT
[devices.M3]
model = "sg13_lv_nmos"
finger_width_um = 2.0
fingers = 20
length_um = 0.13

# load of the core, VDD to X
[devices.RL]
model = "rppd"
ohms = 200
width_um = 4.0

# feedback, X to IN
[devices.RF]
model = "rppd"
ohms = 520
width_um = 2.0

# post-stage load, OUT to PK
[devices.RD]
model = "rppd"
ohms = 150
width_um = 4.0

# peaking spiral, LA at VDD and LB at PK
[spiral]
shape = "octagon"
turns = 4
width_um = 4.0
space_um = 2.0
outer_um = 110.0
