* series R-L into the bench's 100 fF: f0 = 10 GHz, Q = 1.5
.subckt tia IN OUT VDD VSS
* 1 Ohm at IN puts the 150 fF pole near 1 THz; the gain of 1000 restores 60 dBOhm
R1 IN VSS 1
E1 MID VSS IN VSS 1000
* L = 1/((2 pi f0)^2 C), R = 1/(2 pi f0 C Q)
R2 MID TAP 106.1032954
L1 TAP OUT 2.533029591n
.ends tia
