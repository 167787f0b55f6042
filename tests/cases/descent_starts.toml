# Five start designs of the descent's seed-spread test: the first cut's core with spirals of five turn counts
# and four track widths, none of them taken from a search.

[[start]]
m1_finger_width_um = 2.0
m1_fingers = 30
m1_length_um = 0.13
m3_finger_width_um = 2.0
m3_fingers = 30
m3_length_um = 0.13
rl_ohms = 200.0
rl_width_um = 4.0
rf_ohms = 450.0
rf_width_um = 2.0
rd_ohms = 100.0
rd_width_um = 4.0
spiral_turns = 3
spiral_width_um = 4.0
spiral_space_um = 3.0
spiral_outer_um = 160.0

[[start]]
m1_finger_width_um = 2.0
m1_fingers = 30
m1_length_um = 0.13
m3_finger_width_um = 2.0
m3_fingers = 30
m3_length_um = 0.13
rl_ohms = 200.0
rl_width_um = 4.0
rf_ohms = 450.0
rf_width_um = 2.0
rd_ohms = 100.0
rd_width_um = 4.0
spiral_turns = 4
spiral_width_um = 3.0
spiral_space_um = 3.0
spiral_outer_um = 140.0

[[start]]
m1_finger_width_um = 2.0
m1_fingers = 30
m1_length_um = 0.13
m3_finger_width_um = 2.0
m3_fingers = 30
m3_length_um = 0.13
rl_ohms = 200.0
rl_width_um = 4.0
rf_ohms = 450.0
rf_width_um = 2.0
rd_ohms = 100.0
rd_width_um = 4.0
spiral_turns = 5
spiral_width_um = 2.5
spiral_space_um = 4.0
spiral_outer_um = 120.0

[[start]]
m1_finger_width_um = 2.0
m1_fingers = 30
m1_length_um = 0.13
m3_finger_width_um = 2.0
m3_fingers = 30
m3_length_um = 0.13
rl_ohms = 200.0
rl_width_um = 4.0
rf_ohms = 450.0
rf_width_um = 2.0
rd_ohms = 100.0
rd_width_um = 4.0
spiral_turns = 6
spiral_width_um = 2.0
spiral_space_um = 2.5
spiral_outer_um = 110.0

[[start]]
m1_finger_width_um = 2.0
m1_fingers = 30
m1_length_um = 0.13
m3_finger_width_um = 2.0
m3_fingers = 30
m3_length_um = 0.13
rl_ohms = 200.0
rl_width_um = 4.0
rf_ohms = 450.0
rf_width_um = 2.0
rd_ohms = 100.0
rd_width_um = 4.0
spiral_turns = 7
spiral_width_um = 3.0
spiral_space_um = 2.5
spiral_outer_um = 100.0
