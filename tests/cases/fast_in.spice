* fast IN without the R-L: flat far past 50 GHz
.subckt tia IN OUT VDD VSS
R1 IN VSS 1
E1 OUT VSS IN VSS 1000
.ends tia
