* tia noise bench: input-referred noise current from 1 MHz to 5 GHz
Vdd vdd 0 {vdd}
Iin 0 in dc 0 ac 1
Cpd in 0 150f
Cload out 0 100f
Xdut in out vdd 0 tia

.control
* Sweep linearly in 1 MHz steps. A decade sweep of the noise analysis stops
* short of 5 GHz or runs past it, and ngspice refers each step's noise to the
* input with the gain at the step's upper end, which overstates it where the
* gain falls unless the steps are fine.
* sqrnoise keeps the totals as powers; without it ngspice prints them as rms.
set sqrnoise
noise v(out) Iin lin 5000 1e6 5e9

* integrated input noise
setplot noise2
let in_rms_ua = sqrt(inoise_total) * 1e6
print in_rms_ua
.endc

.end
