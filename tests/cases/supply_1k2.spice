* 1.2 kOhm from VDD to VSS: 1 mA at 1.2 V
.subckt tia IN OUT VDD VSS
R1 VDD VSS 1.2k
R2 IN VSS 1k
R3 OUT VSS 1k
.ends tia
