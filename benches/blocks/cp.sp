* cp bench: DC up and down currents over out at gain 16 and 31, their mismatch; then a
* pfd + cp pair at zero phase offset: net charge per cycle, static phase offset, power
* run: python3 benches/lib/rundeck.py benches/blocks/cp.sp --corner ss_0p665v_125c --cells pfd,cp
.param mc=0
.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0
Iref vdd iref 5u
vout out 0 0.35
* control pins: unit sources scaled to the rail, so that the control section can set them
vu0 u0 0 1
vd0 d0 0 0
vg0 gg0 0 0
vg1 gg1 0 0
vg2 gg2 0 0
vg3 gg3 0 0
vg4 gg4 0 1
ven0 en0 0 1
Eup up 0 u0 0 {vdd}
Eupb upb 0 vdd u0 {1}
Edn dn 0 d0 0 {vdd}
Ednb dnb 0 vdd d0 {1}
Eg0 g0 0 gg0 0 {vdd}
Eg1 g1 0 gg1 0 {vdd}
Eg2 g2 0 gg2 0 {vdd}
Eg3 g3 0 gg3 0 {vdd}
Eg4 g4 0 gg4 0 {vdd}
Een en 0 en0 0 {vdd}
Xcp up upb dn dnb g0 g1 g2 g3 g4 en iref out vdd vss cp
* a pfd + cp pair for the charge per cycle (second pump instance, own iref)
* own supply vdd2 for the pair's power (the 5 uA reference counted in it)
vdd2 vdd2 0 {vdd}
Iref2 vdd2 iref2 5u
vout2 out2 0 0.35
vref0 ref0 0 pulse(0 1 1n 20p 20p 0.98n 2n)
Eref refe 0 ref0 0 {vdd}
* a small source resistance on the driven pin (an ideal source on gates stalls trap)
Rref refe ref 100
Cref ref 0 2f
Xpfd ref ref vss pu pub pd pdb near vdd2 vss pfd
Xcp2 pu pub pd pdb vss vss vss vss vdd2 vdd2 iref2 out2 vdd2 vss cp
.control
set noaskquit
* every vector the loops set is made here, before the first analysis, so that it lives
* in the constant plot and survives each new analysis plot
let iup = 0
let idn = 0
let ioff = 0
let mis = 0
let vdmy_up = 0
let vdmy_dn = 0
let vx_up = 0
let vdmy_off = 0
let mv = 0
let vo = 0
let g = 0
let k = 0
let vouts = vector(3)
let vouts[0] = 200
let vouts[1] = 350
let vouts[2] = 500
let gains = vector(2)
let gains[0] = 16
let gains[1] = 31
let worst = 0
let gi = 0
while gi < 2
  let g = gains[gi]
  if g = 16
    alter vg0 dc = 0
    alter vg1 dc = 0
    alter vg2 dc = 0
    alter vg3 dc = 0
  else
    alter vg0 dc = 1
    alter vg1 dc = 1
    alter vg2 dc = 1
    alter vg3 dc = 1
  end
  let k = 0
  while k < 3
    let mv = vouts[k]
    let vo = mv/1000
    alter vout dc = $&vo
    alter vu0 dc = 1
    alter vd0 dc = 0
    op
    let iup = i(vout)*1e6
    let vdmy_up = v(xcp.dmy)
    let vx_up = v(xcp.x)
    alter vu0 dc = 0
    alter vd0 dc = 1
    op
    let idn = -i(vout)*1e6
    let vdmy_dn = v(xcp.dmy)
    alter vu0 dc = 0
    alter vd0 dc = 0
    op
    let ioff = i(vout)*1e6
    let vdmy_off = v(xcp.dmy)
    let mis = 200*(iup - idn)/(iup + idn)
    if abs(mis) > worst
      let worst = abs(mis)
    end
    set gs = "$&g"
    set ms = "$&mv"
    echo cp_g{$gs}_v{$ms}_iup_ua = $&iup
    echo cp_g{$gs}_v{$ms}_idn_ua = $&idn
    echo cp_g{$gs}_v{$ms}_mismatch_pct = $&mis
    echo cp_g{$gs}_v{$ms}_ioff_ua = $&ioff
    echo cp_g{$gs}_v{$ms}_vdmy_both_off = $&vdmy_off
    let k = k + 1
  end
  let gi = gi + 1
end
let worst_mismatch_pct = worst
echo cp_worst_mismatch_pct = $&worst
* en low: out high-impedance (up commanded)
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
alter vout dc = 0.35
alter vu0 dc = 1
alter ven0 dc = 0
op
let en_off_leak_na = -i(vout)*1e9
print en_off_leak_na
alter vu0 dc = 0
* pfd + cp pair (the first pump stays off: en low), zero phase offset, gain 16 (pin pattern 10000), out2 held at 0.35 V
tran 1p 9n 0 1p
meas tran q2 integ i(vout2) from=5n to=7n
meas tran q3 integ i(vout2) from=7n to=9n
meas tran ivdd avg i(vdd2) from=5n to=9n
let qcycle_fc = -(q2+q3)/2*1e15
let static_offset_ps = qcycle_fc*1e-15/40e-6*1e12
let pair_power_uw = -ivdd*v(vdd2)[0]*1e6
print qcycle_fc static_offset_ps pair_power_uw
.endc
.end
