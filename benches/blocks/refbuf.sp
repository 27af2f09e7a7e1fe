* refbuf bench: 500 MHz reference through ref_rs with ref_edge 10-90 % edges and ref_cwire,
* into refbuf loaded by 5 fF (pfd ref input and the logic's refck). Prints the output
* edges (10-90 %), delays of both edges, duty and supply power.
* Run: python3 benches/lib/rundeck.py benches/blocks/refbuf.sp --cells refbuf
.param mc=0
.option method=trap
.param tr={ref_edge/0.8}
vdd vdd 0 {vdd}
* ideal source: 0-100 % ramp of ref_edge/0.8 gives ref_edge 10-90 %
vsrc src 0 pulse(0 {vdd} 0.2n {tr} {tr} {1n-tr} 2n)
rs src line {ref_rs}
cl line 0 {ref_cwire}
X1 line out vdd 0 refbuf
cload out 0 5f
.control
tran 0.5p 8.2n
meas tran tin_r when v(line)={0.5*vdd} rise=3
meas tran tin_f when v(line)={0.5*vdd} fall=3
meas tran tout_r when v(out)={0.5*vdd} rise=3
meas tran tout_f when v(out)={0.5*vdd} fall=3
meas tran tr10 when v(out)={0.1*vdd} rise=3
meas tran tr90 when v(out)={0.9*vdd} rise=3
meas tran tf90 when v(out)={0.9*vdd} fall=3
meas tran tf10 when v(out)={0.1*vdd} fall=3
meas tran tout_r2 when v(out)={0.5*vdd} rise=4
meas tran iavg avg i(vdd) from=6.2n to=8.2n
meas tran lr10 when v(line)={0.1*vdd} rise=3
meas tran lr90 when v(line)={0.9*vdd} rise=3
let rise_ps = (tr90 - tr10) / 1p
let fall_ps = (tf10 - tf90) / 1p
let line_rise_ps = (lr90 - lr10) / 1p
let delay_rise_ps = (tout_r - tin_r) / 1p
let delay_fall_ps = (tout_f - tin_f) / 1p
let duty_pct = 100 * (tout_f - tout_r) / (tout_r2 - tout_r)
let power_uw = -iavg * v(vdd)[0] / 1u
print line_rise_ps rise_ps fall_ps delay_rise_ps delay_fall_ps duty_pct power_uw
.endc
.end
