* ideal 1 kOhm transimpedance: one pole with the bench's 150 fF, noise of R1 only
.subckt tia IN OUT VDD VSS
R1 IN VSS 1k
E1 OUT VSS IN VSS 1
.ends tia
