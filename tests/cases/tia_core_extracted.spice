* tia_core, in the form of Magic's extraction
.subckt tia_core IN OUT PK VDD VSS
X0 x IN VSS VSS sg13_lv_nmos w=2u l=0.13u
X1 OUT x VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 IN x VSS rppd l=3.2u w=2u b=0
X3 x VDD VSS rppd l=2.81u w=4u b=0
X4 PK OUT VSS rppd l=1.58u w=4u b=0
Cw0 PK VSS 3.98581e-15
Cw1 VDD VSS 8.8729e-15
.ends tia_core
