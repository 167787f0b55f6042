* tia op bench: supply current with no photocurrent
Vdd vdd 0 {vdd}
Iin 0 in dc 0 ac 1
Cpd in 0 150f
Cload out 0 100f
Xdut in out vdd 0 tia

.control
op
let idd_ma = -i(Vdd) * 1e3
print idd_ma
.endc

.end
