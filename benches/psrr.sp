* tia psrr bench: supply rejection at 1 GHz
Vdd vdd 0 {vdd} ac 1
Iin 0 in dc 0
Cpd in 0 150f
Cload out 0 100f
Xdut in out vdd 0 tia

.control
ac lin 1 1e9 1e9
let psrr_db = -db(v(out) / v(vdd))
print psrr_db
.endc

.end
