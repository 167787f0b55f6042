# Area check case: a 60 um spiral under a tall core (RF 12 kOhm), so the ring reaches below the marker.
name = "area_small_spiral"
photodiode_ff = 150
load_ff = 100
core = "common_source"

[devices.M1]
model = "sg13_lv_nmos"
finger_width_um = 1.5
fingers = 12
length_um = 0.15

[devices.M3]
model = "sg13_lv_nmos"
finger_width_um = 2.0
fingers = 17
length_um = 0.13

[devices.RL]
model = "rppd"
ohms = 300
width_um = 3.0

[devices.RF]
model = "rppd"
ohms = 12000
width_um = 1.0

[devices.RD]
model = "rppd"
ohms = 150
width_um = 2.005

[spiral]
shape = "octagon"
turns = 2
width_um = 4.0
space_um = 2.0
outer_um = 60.0
