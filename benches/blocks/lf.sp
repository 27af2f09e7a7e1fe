* lf bench: pump- and force-path on-resistance, held-node leakage and 10 us droop, follower
* error and static power.  Run: python3 benches/lib/rundeck.py benches/blocks/lf.sp --cells lf
* X1 has vt forced (operating points); X2 is the held filter left alone (transient); X3
* steps hold in and out (charge injection).
.param mc=0
.option method=trap
.param vtv=0.35 hl=0 fc=0 cpv=0 vfv=0.7
vdd vdd 0 {vdd}
vcs csp 0 {cspread}

* ---- X1: vt forced; cp and vf sources set per measurement (currents read through them)
vvt1 vt1 0 {vtv}
vcp1 cp1 0 {cpv}
vvf1 vf1 0 {vfv}
vh1 hold1 0 {hl*vdd}
vf1c force1 0 {fc*vdd}
vdd1 vdd1 0 {vdd}
X1 cp1 vt1 hold1 force1 vf1 vdd1 0 lf

* ---- X2: held from t=0, cp and vf at the rails that pull hardest; vt2 is set to 0.5 V
* through an ideal switch (1e16 ohm open: 50 aA) that opens at 5 ns; 0.5 V is the window's
* top, where the held node leaks most
vcp2 cp2 0 0
vvf2 vf2 0 {vdd}
vh2 hold2 0 {vdd}
vf2c force2 0 0
vpre pre 0 0.5
vsw swc 0 pwl(0 1 5n 1 6n 0)
Spre pre vt2 swc 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e16
X2 cp2 vt2 hold2 force2 vf2 vdd 0 lf

* ---- X3: hold entry and exit from a settled loop (pump idle: cp only on its wire and a
* 5 fF pump output), to read the charge that the switches inject into vt
vpre3 pre3 0 0.35
Spre3 pre3 vt3 swc 0 swpre
vh3 hold3 0 pwl(0 0 10n 0 10.02n {vdd} 20n {vdd} 20.02n 0)
vf3c force3 0 0
vvf3 vf3 0 0.25
ccp3 cp3 0 5f
X3 cp3 vt3 hold3 force3 vf3 vdd 0 lf

.control
* pump path on (hold low): cp 5 mV above the forced vt; R = 5 mV / i(cp)
let rp = vector(3)
let rf = vector(3)
let lk = vector(3)
let fe = vector(3)
let pw = vector(3)
let k = 0
foreach v 0.2 0.35 0.5
  alterparam vtv=$v
  alterparam hl=0
  alterparam fc=0
  alterparam cpv={$v+0.005}
  alterparam vfv=$v
  reset
  op
  let rp[k] = -5m / i(vcp1)
  * force path on (hold high, force high): vf 5 mV above vt
  alterparam hl=1
  alterparam fc=1
  alterparam cpv=$v
  alterparam vfv={$v+0.005}
  reset
  op
  let rf[k] = -5m / i(vvf1)
  * held: hold high, force low, cp at 0 V, vf at vdd: current drawn out of vt
  alterparam hl=1
  alterparam fc=0
  alterparam cpv=0
  alterparam vfv=$&vdd
  reset
  op
  let lk[k] = i(vvt1)
  let fe[k] = v(x1.fo) - v(vt1)
  let pw[k] = -i(vdd1)
  let csv = v(csp)
  let k = k + 1
end
let ron_pump_kohm = vecmax(rp) / 1k
let ron_force_kohm = vecmax(rf) / 1k
let leak_na = vecmax(abs(lk)) / 1n
let follower_err_mv = vecmax(abs(fe)) / 1m
* X1 alone draws from vdd1: the follower, the control inverters and leakage, held
let static_uw = vecmax(pw) * v(vdd1) / 1u
print rp
print lk
* droop that the worst forced-vt leakage gives on C1 + C2 in 10 us
let droop_from_leak_mv = leak_na * 1n * 10u / ((8p + 270f) * csv) / 1m
print ron_pump_kohm ron_force_kohm leak_na droop_from_leak_mv follower_err_mv static_uw
* 10 us of hold on X2 from vt = 0.5 V
alterparam vtv=0.35
reset
tran 2n 10u
meas tran vt_start find v(vt2) at=10n
meas tran vt_end find v(vt2) at=10u
meas tran v3a find v(vt3) at=9.9n
meas tran v3b find v(vt3) at=19.9n
meas tran v3c find v(vt3) at=29.9n
let hold_entry_step_mv = (v3b - v3a) / 1m
let hold_exit_step_mv = (v3c - v3b) / 1m
print hold_entry_step_mv hold_exit_step_mv
let droop_mv = (vt_start - vt_end) / 1m
print droop_mv
.endc
.end
