* cp bench: DC up and down currents over out (0.2-0.5 V, 50 mV steps) at gain 1, 2, 16, 32, 48 and
* 63 (0.5 uA a code), their mismatch (nominal devices), and dmy against out while a direction is
* held (OTA B carries the other direction's whole current then); then a pfd + cp pair at gain 32
* (16 uA) and zero phase offset: net charge per cycle, static phase offset (over the measured
* gain-32 current), power
* run: python3 benches/lib/rundeck.py benches/blocks/cp.sp --corner ss_0p665v_125c --cells pfd,cp --fold
* (nominal: folding is the same circuit; unfolded, at tt two both-off DC sweeps of the 6-bit
* cell stopped on node iref and the pair's transient ran past 37 minutes, folded 48 s)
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
vg4 gg4 0 0
vg5 gg5 0 1
ven0 en0 0 1
Eup upe 0 u0 0 {vdd}
Eupb upbe 0 vdd u0 {1}
Edn dne 0 d0 0 {vdd}
Ednb dnbe 0 vdd d0 {1}
Eg0 g0e 0 gg0 0 {vdd}
Eg1 g1e 0 gg1 0 {vdd}
Eg2 g2e 0 gg2 0 {vdd}
Eg3 g3e 0 gg3 0 {vdd}
Eg4 g4e 0 gg4 0 {vdd}
Eg5 g5e 0 gg5 0 {vdd}
Een ene 0 en0 0 {vdd}
* 100 ohm and 2 fF on each driven gate pin: an ideal source straight on gates stalled the
* transient of the pair below at t = 0.3 ps at ss_0p665v_125c (trouble with node een#branch)
Rup upe up 100
Rupb upbe upb 100
Rdn dne dn 100
Rdnb dnbe dnb 100
Rg0 g0e g0 100
Rg1 g1e g1 100
Rg2 g2e g2 100
Rg3 g3e g3 100
Rg4 g4e g4 100
Rg5 g5e g5 100
Ren ene en 100
Cup up 0 2f
Cupb upb 0 2f
Cdn dn 0 2f
Cdnb dnb 0 2f
Cg0 g0 0 2f
Cg1 g1 0 2f
Cg2 g2 0 2f
Cg3 g3 0 2f
Cg4 g4 0 2f
Cg5 g5 0 2f
Cen en 0 2f
Xcp up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out vdd vss cp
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
Xcp2 pu pub pd pdb vss vss vss vss vss vdd2 vdd2 iref2 out2 vdd2 vss cp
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
* out swept 0.2-0.5 V in 50 mV steps by .dc (each point starts from the last: one gmin-
* stepped start a sweep, where separate op points each needed their own)
let npt = 7
let iu = vector(7)
let id = vector(7)
let io = vector(7)
let vdo = vector(7)
let gains = vector(6)
let gains[0] = 1
let gains[1] = 2
let gains[2] = 16
let gains[3] = 32
let gains[4] = 48
let gains[5] = 63
let worst = 0
let gworst = 0
let dmyworst = 0
let icp32 = 0
let vdu = vector(7)
let vdh = vector(7)
let rem = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let j = 0
let gi = 0
while gi < 6
  let g = gains[gi]
  * the code's bits on g5..g0
  let rem = g
  let b5 = floor(rem/32)
  let rem = rem - 32*b5
  let b4 = floor(rem/16)
  let rem = rem - 16*b4
  let b3 = floor(rem/8)
  let rem = rem - 8*b3
  let b2 = floor(rem/4)
  let rem = rem - 4*b2
  let b1 = floor(rem/2)
  let b0 = rem - 2*b1
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  alter vg3 dc = $&b3
  alter vg4 dc = $&b4
  alter vg5 dc = $&b5
  alter vu0 dc = 1
  alter vd0 dc = 0
  dc vout 0.2 0.5 0.05
  let j = 0
  while j < npt
    let iu[j] = i(vout)[j]*1e6
    let vdu[j] = (v(xcp.dmy)[j] - (0.2 + 0.05*j))*1000
    let j = j + 1
  end
  alter vu0 dc = 0
  alter vd0 dc = 1
  dc vout 0.2 0.5 0.05
  let j = 0
  while j < npt
    let id[j] = -i(vout)[j]*1e6
    let vdh[j] = (v(xcp.dmy)[j] - (0.2 + 0.05*j))*1000
    let j = j + 1
  end
  alter vu0 dc = 0
  alter vd0 dc = 0
  dc vout 0.2 0.5 0.05
  let j = 0
  while j < npt
    let io[j] = i(vout)[j]*1e6
    let vdo[j] = v(xcp.dmy)[j]
    let j = j + 1
  end
  set gs = "$&g"
  let gworst = 0
  let j = 0
  while j < npt
    let mv = 200 + 50*j
    let iup = iu[j]
    let idn = id[j]
    let ioff = io[j]
    let vdmy_off = vdo[j]
    let vdmy_up = vdu[j]
    let vdmy_dn = vdh[j]
    if abs(vdmy_up) > dmyworst
      let dmyworst = abs(vdmy_up)
    end
    if abs(vdmy_dn) > dmyworst
      let dmyworst = abs(vdmy_dn)
    end
    let mis = 200*(iup - idn)/(iup + idn)
    if abs(mis) > worst
      let worst = abs(mis)
    end
    if abs(mis) > gworst
      let gworst = abs(mis)
    end
    if g = 32
      if mv = 350
        let icp32 = (iup + idn)/2
      end
    end
    set ms = "$&mv"
    echo cp_g{$gs}_v{$ms}_iup_ua = $&iup
    echo cp_g{$gs}_v{$ms}_idn_ua = $&idn
    echo cp_g{$gs}_v{$ms}_mismatch_pct = $&mis
    echo cp_g{$gs}_v{$ms}_ioff_ua = $&ioff
    echo cp_g{$gs}_v{$ms}_vdmy_both_off = $&vdmy_off
    echo cp_g{$gs}_v{$ms}_dmy_up_held_mv = $&vdmy_up
    echo cp_g{$gs}_v{$ms}_dmy_dn_held_mv = $&vdmy_dn
    let j = j + 1
  end
  echo cp_g{$gs}_worst_mismatch_pct = $&gworst
  let gi = gi + 1
end
let worst_mismatch_pct = worst
echo cp_worst_mismatch_pct = $&worst
* dmy - out, worst over the codes and out, with one direction held (OTA B's reach)
echo cp_worst_dmy_held_mv = $&dmyworst
* en low: out high-impedance (up commanded)
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
alter vg4 dc = 0
alter vg5 dc = 1
alter vout dc = 0.35
alter vu0 dc = 1
alter ven0 dc = 0
op
let en_off_leak_na = -i(vout)*1e9
print en_off_leak_na
alter vu0 dc = 0
* pfd + cp pair (the first pump stays off: en low), zero phase offset, gain 32 (pin pattern 100000), out2 held at 0.35 V
tran 1p 9n 0 1p
meas tran q2 integ i(vout2) from=5n to=7n
meas tran q3 integ i(vout2) from=7n to=9n
meas tran ivdd avg i(vdd2) from=5n to=9n
let qcycle_fc = -(q2+q3)/2*1e15
* offset: the charge over the pump current at gain 32 that the DC part measured (0.35 V)
let icp32_ua = icp32
let static_offset_ps = qcycle_fc*1e-15/(icp32*1e-6)*1e12
let pair_power_uw = -ivdd*v(vdd2)[0]*1e6
print icp32_ua qcycle_fc static_offset_ps pair_power_uw
.endc
.end
