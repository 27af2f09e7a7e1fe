* vco start, stop and restart at one corner, with its bias and the div2 load (band 12, vt = vmid)
* python3 benches/lib/rundeck.py benches/blocks/vco.sp --corner tt_0p70v_25c --cells vco,bias,div2
.param mc=0
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vvt vt 0 0.35
* ring enable: starts at 0.1 ns, stops at 2.0 ns, restarts at 3.0 ns (20 ps edges)
ven en 0 pwl(0 0 0.1n 0 0.12n {vdd} 2.0n {vdd} 2.02n 0 3.0n 0 3.02n {vdd})
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 0
* the bias's ring_en on the ring's en, as in the top; cal low (the short open, as after PLACE)
xb vt vddb en 0 0 vddb vf iref vbn vbp vfn vfp vtok vddb 0 bias
nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 en out vdd 0 vco
xl out vddl q vddl 0 div2
.option method=trap
.control
tran 1p 4.2n
meas tran ten1 when v(en)={vdd/2} rise=1
meas tran tout1 when v(out)={vdd/2} rise=1
meas tran ten2 when v(en)={vdd/2} rise=2
meas tran tout2 when v(out)={vdd/2} rise=1 td=3.0n
meas tran tstop when v(en)={vdd/2} fall=1
meas tran ta when v(out)={vdd/2} rise=3
meas tran tb when v(out)={vdd/2} rise=11
meas tran out_stopped find v(out) at=2.9n
meas tran n1_stopped find v(xv.n1) at=2.9n
meas tran n3_stopped find v(xv.n3) at=2.9n
meas tran swing_max max v(out) from=$&ta to=$&tb
meas tran swing_min min v(out) from=$&ta to=$&tb
let f_ghz = 8/(tb-ta)/1e9
let start_latency_ps = (tout1-ten1)*1e12
let restart_latency_ps = (tout2-ten2)*1e12
let i_stopped_ua = -1e6*avg(i(vdd))
meas tran i_stop avg i(vdd) from=2.5n to=2.9n
let i_stopped_ua = -1e6*i_stop
let period_ps = 1e12/f_ghz/1e9
print f_ghz period_ps start_latency_ps restart_latency_ps out_stopped n1_stopped n3_stopped i_stopped_ua swing_max swing_min
.endc
.end
