* lf bench: pump- and force-path on-resistance, R1 as the loop sees it with the bypass open,
* held-node leakage and 10 us droop, follower error and static power, hold charge
* injection, and the force time constant through the real bias.
* Run: python3 benches/lib/rundeck.py benches/blocks/lf.sp --corner CORNER --cells lf,bias
* X1 has vt forced (operating points, and a small-signal vt source for R1); X2 is the held
* filter left alone (transient); X3 steps hold in and out (charge injection); X4 is forced
* by the bias cell (vf from its ladder and mux), stepped vlo -> vhi -> vlo, then released.
.param mc=0
.option method=trap
.param vtv=0.35 hl=0 fc=0 cpv=0 vfv=0.7 rcp=1
vdd vdd 0 {vdd}
vcs csp 0 {cspread}
vrs rsp 0 {rspread}

* ---- X1: vt forced; cp and vf sources set per measurement (currents read through them)
vvt1 vt1 0 dc {vtv} ac 1
* cp through rcp: 1 ohm while the pump path is measured (subtracted from its resistance);
* 1 Gohm while held or forced (the off pump's high-impedance output, held at fo by the
* cp-node keeper Nsp7/Nsp8: held with cpv 0, the source pulls 0.2-0.5 nA out of the
* keeper, as a leaking off pump would). 1 mohm and 1e15 ohm left operating points unsolved
* at the -40 C corners ('trouble with node cp1')
vcp1 cp1s 0 {cpv}
Rcp1 cp1s cp1 {rcp}
vvf1 vf1 0 {vfv}
vh1 hold1 0 {hl*vdd}
vf1c force1 0 {fc*vdd}
vdd1 vdd1 0 {vdd}
X1 cp1 vt1 hold1 force1 vf1 vdd1 0 lf

* ---- X2: held from t=0, vf at the rail that pulls hardest, cp left to the keeper with 5 fF
* for the off pump's output (held at fo by the keeper; it was a 0 V source before the keeper); vt2 is set to 0.5 V
* through an ideal switch (1e16 ohm open: 50 aA) that opens at 5 ns; 0.5 V is the window's
* top, where the held node leaks most
ccp2 cp2 0 5f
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

* ---- X4: force steps with the bias cell as vf's source (its own supply, en high, cal low), hold
* high, the pump node left to the keeper with 5 fF for the off pump's output (held at fo; a 0.35 V source before
* it). fsel 00 (vlo) until 20 ns, 10 (vhi) until 320 ns, 00 until 620 ns; force falls at
* 620 ns (release kick). The bias's vt input is the filter's vt.
vddb4 vddb4 0 {vdd}
vs14 fs14 0 pwl(0 0 20n 0 20.02n {vdd} 320n {vdd} 320.02n 0)
vs04 fs04 0 0
vfo4 force4 0 pwl(0 {vdd} 620n {vdd} 620.02n 0)
vh4 hold4 0 {vdd}
ccp4 cp4 0 5f
Xb4 vt4 vddb4 vddb4 0 fs04 fs14 vf4 iref4 vbn4 vbp4 vfn4 vfp4 vtok4 vddb4 0 bias
* the pump's iref diode as the bias's iref load (2 units of cp's nmos)
Nl4 iref4 iref4 0 0 nmos_lvt l=160n nfin=8 delvtrand=0
X4 cp4 vt4 hold4 force4 vf4 vdd 0 lf

.control
* pump path on (hold low): cp 5 mV above the forced vt; R = 5 mV / i(cp)
let rp = vector(3)
let rf = vector(3)
let lk = vector(3)
let fe = vector(3)
let pw = vector(3)
let r1e = vector(3)
let csv = vector(3)
let k = 0
foreach v 0.2 0.35 0.5
  alterparam vtv=$v
  alterparam hl=0
  alterparam fc=0
  alterparam cpv={$v+0.005}
  alterparam rcp=1
  alterparam vfv=$v
  reset
  op
  let rp[k] = -5m / i(vcp1) - 1
  * force path on (hold high, force high): vf 5 mV above vt
  alterparam hl=1
  alterparam fc=1
  alterparam cpv=$v
  alterparam rcp=1e9
  alterparam vfv={$v+0.005}
  reset
  op
  let rf[k] = -5m / i(vvf1)
  * held: hold high, force low, cp left to the keeper, vf at vdd: current drawn out of vt
  alterparam hl=1
  alterparam fc=0
  alterparam cpv=0
  alterparam vfv=$&vdd
  reset
  op
  let lk[k] = i(vvt1)
  let fe[k] = v(x1.fo) - v(vt1)
  let pw[k] = -i(vdd1)
  let csv[0] = v(csp)
  let csv[1] = v(rsp)
  let csv[2] = v(vdd1)
  * R1 as the loop sees it (hold high, force low: the bypass open): at 100 MHz C1 is
  * ~200 ohm and C2 a susceptance, so the real part of vt's admittance is 1/R1
  ac lin 1 100meg 100meg
  let r1e[k] = 1/real(-i(vvt1))
  let k = k + 1
end
let ron_pump_kohm = vecmax(rp) / 1k
let ron_force_kohm = vecmax(rf) / 1k
let leak_na = vecmax(abs(lk)) / 1n
let r1_eff_kohm = vecmin(r1e) / 1k
let r1_design_kohm = 12.6 * csv[1]
let follower_err_mv = vecmax(abs(fe)) / 1m
* X1 alone draws from vdd1: the follower, the control inverters and leakage, held
let static_uw = vecmax(pw) * csv[2] / 1u
print rp
print r1e
print lk
* droop that the worst forced-vt leakage gives on C1 + C2 in 10 us
let droop_from_leak_mv = leak_na * 1n * 10u / ((8p + 270f) * csv[0]) / 1m
print r1_eff_kohm r1_design_kohm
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
* force steps on X4 (200 ps steps: the time constants are >= 10 ns)
tran 0.2n 720n
meas tran v0 find v(vt4) at=19n
meas tran vh find v(xb4.t45) at=318n
meas tran vl find v(xb4.t25) at=618n
let a63 = v0 + 0.632*(vh - v0)
let a1 = vh - 1m
meas tran tvt_up when v(vt4)=$&a63 rise=1 td=20n
meas tran tc1_up when v(x4.vc1)=$&a63 rise=1 td=20n
meas tran tvt_up1 when v(vt4)=$&a1 rise=1 td=20n
meas tran tc1_up1 when v(x4.vc1)=$&a1 rise=1 td=20n
let b63 = vh - 0.632*(vh - vl)
let b1 = vl + 1m
meas tran tvt_dn when v(vt4)=$&b63 fall=1 td=320n
meas tran tc1_dn when v(x4.vc1)=$&b63 fall=1 td=320n
meas tran tvt_dn1 when v(vt4)=$&b1 fall=1 td=320n
meas tran tc1_dn1 when v(x4.vc1)=$&b1 fall=1 td=320n
meas tran vrel0 find v(vt4) at=619n
meas tran vrel1 find v(vt4) at=718n
let force_vlo = v0
let force_vhi = vh
let tau_vt_up_ns = (tvt_up - 20n) / 1n
let tau_vc1_up_ns = (tc1_up - 20n) / 1n
let tau_vt_dn_ns = (tvt_dn - 320n) / 1n
let tau_vc1_dn_ns = (tc1_dn - 320n) / 1n
let settle_vt_up_ns = (tvt_up1 - 20n) / 1n
let settle_vc1_up_ns = (tc1_up1 - 20n) / 1n
let settle_vt_dn_ns = (tvt_dn1 - 320n) / 1n
let settle_vc1_dn_ns = (tc1_dn1 - 320n) / 1n
let tau_force_ns = max(max(tau_vt_up_ns, tau_vc1_up_ns), max(tau_vt_dn_ns, tau_vc1_dn_ns))
let settle_1mv_ns = max(max(settle_vt_up_ns, settle_vc1_up_ns), max(settle_vt_dn_ns, settle_vc1_dn_ns))
let force_exit_step_mv = (vrel1 - vrel0) / 1m
print force_vlo force_vhi
print tau_vt_up_ns tau_vc1_up_ns tau_vt_dn_ns tau_vc1_dn_ns
print settle_vt_up_ns settle_vc1_up_ns settle_vt_dn_ns settle_vc1_dn_ns
print tau_force_ns settle_1mv_ns force_exit_step_mv
.endc
.end
