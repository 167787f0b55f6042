* tia ac bench: transimpedance, bandwidth, peaking and group delay
Vdd vdd 0 {vdd}
Iin 0 in dc 0 ac 1
Cpd in 0 150f
Cload out 0 100f
Xdut in out vdd 0 tia

.control
* transimpedance at 100 MHz, the first point of the sweep
ac dec 100 1e8 5e10
let zt_db = vdb(out)[0]
print zt_db

* peaking
* The sweep holds the 100 MHz point, so a falling response gives exactly 0.
let peaking_db = vecmax(vdb(out)) - zt_db
print peaking_db

* bandwidth
* With no crossing below 50 GHz the meas fails and the let that reads it is an error, which voids the run.
let below = vdb(out) - zt_db + 3
meas ac bw_hz when below=0 fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz

* height over the -3 dB line at 5 GHz, the room that mismatch eats into
meas ac zt_5g_db find vdb(out) at=5e9
let level_db = zt_5g_db - zt_db + 3
print level_db

* group delay ripple, 100 MHz to 5 GHz
ac dec 100 1e8 5e9
let delay = group_delay(v(out))
let gd_ripple_ps = (vecmax(delay) - vecmin(delay)) * 1e12
print gd_ripple_ps
.endc

.end
