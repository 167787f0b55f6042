# The first cut of the design review, written by hand; the tests' hand calculations use its sizes.
name = "tia150"
photodiode_ff = 150
load_ff = 100
core = "common_source"

# core NMOS, gate at IN, drain at X
[devices.M1]
model = "sg13_lv_nmos"
finger_width_um = 2.0
fingers = 30
length_um = 0.13

# post-stage NMOS, gate at X, drain at OUT
[devices.M3]
model = "sg13_lv_nmos"
finger_width_um = 2.0
fingers = 30
length_um = 0.13

# load of the core, VDD to X
[devices.RL]
model = "rppd"
ohms = 200
width_um = 4.0

# feedback, X to IN
[devices.RF]
model = "rppd"
ohms = 450
width_um = 2.0

# post-stage load, OUT to PK
[devices.RD]
model = "rppd"
ohms = 100
width_um = 4.0

# peaking spiral, LA at VDD and LB at PK
[spiral]
shape = "octagon"
turns = 4
width_um = 4.0
space_um = 2.0
outer_um = 120.0
