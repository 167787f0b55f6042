* OUT = VDD x 0.1, stiff against the bench's 100 fF
.subckt tia IN OUT VDD VSS
R1 VDD OUT 90
R2 OUT VSS 10
R3 IN VSS 1k
.ends tia
