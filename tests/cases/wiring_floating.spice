* Hand-written capacitors of tia_core in the form of Magic's extraction, with one floating net
.subckt tia_core IN OUT PK VDD VSS
Cw0 IN VSS 4e-15
Cw1 IN x 2e-15
Cw2 x VSS 10e-15
Cw3 OUT VSS 9e-15
Cw4 PK VDD 1e-15
Cw5 PK VSS 3e-15
Cw6 OUT x 1.5e-15
Cw7 net_f IN 1e-15
Cw8 VSS net_f 3e-15
Cw9 net_f x 2e-15
.ends tia_core
