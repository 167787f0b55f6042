* hand-written: a series R-L inductor2 of 20 Ohm and 2 nH with 10 fF across it
.param spiral_l=0 spiral_c=0
.subckt inductor2 LA LB SUB w=2u s=2u d=60u nr_r=1 shunt=1
Ls LA n1 {2n*(1-0.25*spiral_l)}
Rs n1 LB 20
Cs LA LB 10f
.ends inductor2
