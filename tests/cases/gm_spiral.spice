* hand-written: a transconductor into a series R-L spiral from VDD, for the inductance bench
.subckt tia IN OUT VDD VSS
Rin IN VSS 1k
G1 PK VSS IN VSS 10m
Cpk PK VSS 50f
Rout PK OUT 1
XL1 VDD PK VSS inductor2 w=2u s=2u d=60u nr_r=1 shunt=0
.ends tia
