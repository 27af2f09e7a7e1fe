* outbuf bench: duty of out at 5, 6 and 7 GHz with en high, supply power at 7 GHz, the
* load that ck sees, and en toggled at 8 entry and 8 exit phases over a 7 GHz period
* (narrowest pulse, smallest swing, runts); last, a second outbuf on the node of a small
* current-starved ring (ring frequency, the node's duty at its mean, out's duty).
* ck is a sine of amplitude {amp} around vdd/2 (a ring node's fundamental); cload on out.
* ren (the ring's enable) is low at t = 0 and rises at 0.1 ns, as when the ring starts: the
* operating point is the stopped state (a held low, flops cleared); en first rises at
* 0.5 ns in the duty runs (duty read from out's 12th pulse) and at 2 ns in the gate run.
* Run: python3 benches/lib/rundeck.py benches/blocks/outbuf.sp --cells outbuf
.param mc=0
.option method=trap
.param fck=7g amp=0.25 enper=2n ringon=0 ten0=0.5n
.param tck={1/fck}
vdd vdd 0 {vdd}
vdd2 vdde 0 {vdd}
vck ck 0 sin({vdd/2} {amp} {fck} 0 0 0)
* en: high from the start (duty runs) or toggled with period 2 ns + tck/8, so that each
* edge lands 1/8 of a ring period later than the one before (gate run)
ven en 0 pulse(0 {vdd} {ten0+0.2*tck} 20p 20p {enper/2} {enper+tck/8})
vren ren 0 pwl(0 0 0.1n 0 0.11n {vdd})
X1 ck en ren out vdd 0 outbuf
* the bench ring starts from a stopped state (r1 low, as the product ring stops)
.ic v(r1)=0 v(r2)={ringon*vdd} v(r3)=0
cl out 0 {cload}

* ---- a ring-node drive (last run only): 3 current-starved stages of rvt 4 fins loaded by
* 0.75 fF, ~7 GHz at tt_0p70v_25c, rail-to-rail nodes with ~17 ps 20-80 % edges; X2 on r1
vddr vddr 0 {ringon*vdd}
vbn vbn 0 {ringon*0.45}
vbp vbp 0 {ringon*(vdd-0.45)}
.subckt outbuf_bench_ring_stage in out vdd vss vbn vbp
Nps ps  vbp vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
Np  out in  ps  vdd pmos_rvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
Nn  out in  ns  vss nmos_rvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
Nns ns  vbn vss vss nmos_rvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
C1 out vss 0.75f
.ends
Xr1 r3 r1 vddr 0 vbn vbp outbuf_bench_ring_stage
Xr2 r1 r2 vddr 0 vbn vbp outbuf_bench_ring_stage
Xr3 r2 r3 vddr 0 vbn vbp outbuf_bench_ring_stage
vren2 ren2 0 pwl(0 0 0.1n 0 0.11n {ringon*vdd})
X2 r1 vdde ren2 out2 vdde 0 outbuf
cl2 out2 0 {cload}
.control
* results live in the const plot (made before any analysis), seen from every later plot
let dty = vector(3)
let pw7 = vector(5)
* ---- duty with en held high (en pulse pushed beyond the run)
foreach i 0 1 2
  if $i = 0
    alterparam fck=5g
  end
  if $i = 1
    alterparam fck=6g
  end
  if $i = 2
    alterparam fck=7g
  end
  alterparam enper=1
  reset
  tran 0.25p 4n
  let hv = 0.5 * v(vdd)[0]
  meas tran r1 when v(out)=$&hv rise=12
  meas tran r2 when v(out)=$&hv rise=13
  meas tran f1 when v(out)=$&hv fall=12
  if f1 < r1
    meas tran f1 when v(out)=$&hv fall=13
  end
  let dty[$i] = 100 * (f1 - r1) / (r2 - r1)
  if $i = 2
    meas tran iav avg i(vdd) from=r1 to=r2
    let pw7[0] = -iav * v(vdd)[0] / 1u
    * load on ck: rms current of the ideal ck source over one period, as a capacitance
    meas tran irms rms i(vck) from=r1 to=r2
    let pw7[1] = irms / (2 * pi * 7g * 0.25 / sqrt(2)) / 1f
    * out's edges, 10-90 %
    let lo = 0.2 * hv
    let hi = 1.8 * hv
    meas tran e1 when v(out)=$&lo rise=12
    meas tran e2 when v(out)=$&hi rise=12
    meas tran e3 when v(out)=$&hi fall=12
    meas tran e4 when v(out)=$&lo fall=12
    let pw7[2] = (e2 - e1) / 1p
    let pw7[3] = (e4 - e3) / 1p
    * the stopped state's supply power (ren low, before 0.1 ns)
    meas tran irest avg i(vdd) from=20p to=90p
    let pw7[4] = -irest * v(vdd)[0] / 1u
  end
end
let duty_5g_pct = dty[0]
let duty_6g_pct = dty[1]
let duty_7g_pct = dty[2]
let power_7g_uw = pw7[0]
let ck_load_ff = pw7[1]
let out_rise_ps = pw7[2]
let out_fall_ps = pw7[3]
let rest_power_uw = pw7[4]
print duty_5g_pct duty_6g_pct duty_7g_pct power_7g_uw ck_load_ff out_rise_ps out_fall_ps
print rest_power_uw
* ---- gate: en toggled 8 times, each edge 1/8 of a ring period later (7 GHz, en high 1 ns)
alterparam fck=7g
alterparam enper=2n
alterparam ten0=2n
reset
tran 0.5p 18.5n
let hv = 0.5 * v(vdd)[0]
let tck = 1 / 7g
* crossings counted at 10, 50 and 90 % of vdd: a runt adds to the low counts only
let b10 = v(out) gt 0.1 * v(vdd)[0]
let b50 = v(out) gt 0.5 * v(vdd)[0]
let b90 = v(out) gt 0.9 * v(vdd)[0]
let np = length(b50)
let n10 = mean(b10[1,np-1] gt b10[0,np-2]) * (np - 1)
let n50 = mean(b50[1,np-1] gt b50[0,np-2]) * (np - 1)
let n90 = mean(b90[1,np-1] gt b90[0,np-2]) * (np - 1)
let wmin = vector(2)
let pkmin = vector(2)
let trmax = vector(2)
let wmin[0] = 1
let pkmin[0] = 10
let trmax[0] = -10
* out starts low (en low): rise j is followed by fall j; low gaps longer than 2 periods
* are the disabled stretches
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80
  if $j < n50
    meas tran ra when v(out)=$&hv rise=$j
    meas tran fa when v(out)=$&hv fall=$j
    meas tran rb when v(out)=$&hv rise={$j+1}
    meas tran pk max v(out) from=ra to=fa
    let wmin[0] = min(wmin[0], fa - ra)
    let pkmin[0] = min(pkmin[0], pk)
    if rb - fa < 2 * tck
      meas tran tr min v(out) from=fa to=rb
      let wmin[0] = min(wmin[0], rb - fa)
      let trmax[0] = max(trmax[0], tr)
    end
  end
end
* entry latency (en rising at vdd/2 to the first whole pulse) and pulses per burst
let lmin = vector(2)
let lmax = vector(2)
let bmin = vector(2)
let bmax = vector(2)
let lmin[0] = 1
let bmin[0] = 1000
foreach k 0 1 2 3 4 5 6 7
  let te = 2n + 0.2 * tck + $k * (2n + tck / 8) + 10p
  meas tran tfirst when v(out)=$&hv rise=1 td=$&te
  let lmin[0] = min(lmin[0], tfirst - te)
  let lmax[0] = max(lmax[0], tfirst - te)
  let inb = b50 * (time gt te) * (time lt te + 2n)
  let nb = mean(inb[1,np-1] gt inb[0,np-2]) * (np - 1)
  let bmin[0] = min(bmin[0], nb)
  let bmax[0] = max(bmax[0], nb)
end
let gate_min_width_pct = 100 * wmin[0] / tck
let gate_min_swing_pct = 100 * (pkmin[0] - max(trmax[0], 0)) / v(vdd)[0]
let gate_entry_latency_min_cycles = lmin[0] / tck
let gate_entry_latency_max_cycles = lmax[0] / tck
let gate_pulses_per_burst_min = bmin[0]
let gate_pulses_per_burst_max = bmax[0]
print n10 n50 n90 gate_min_width_pct gate_min_swing_pct
print gate_entry_latency_min_cycles gate_entry_latency_max_cycles gate_pulses_per_burst_min gate_pulses_per_burst_max
* ---- ring-node drive: duty of X2 (en high) and of the ring node itself at its mean
alterparam ringon=1
alterparam enper=2n
reset
tran 0.25p 3n
let hv = 0.5 * v(vdd)[0]
meas tran q1 when v(r1)=$&hv rise=10
meas tran q2 when v(r1)=$&hv rise=14
meas tran rmean avg v(r1) from=q1 to=q2
meas tran g1 when v(r1)=$&rmean rise=10
meas tran g2 when v(r1)=$&rmean rise=11
meas tran h1 when v(r1)=$&rmean fall=10
if h1 < g1
  meas tran h1 when v(r1)=$&rmean fall=11
end
meas tran u1 when v(out2)=$&hv rise=10
meas tran u2 when v(out2)=$&hv rise=11
meas tran w1 when v(out2)=$&hv fall=10
if w1 < u1
  meas tran w1 when v(out2)=$&hv fall=11
end
let ring_ghz = 4 / (q2 - q1) / 1g
let ring_node_duty_pct = 100 * (h1 - g1) / (g2 - g1)
let ring_out_duty_pct = 100 * (w1 - u1) / (u2 - u1)
print ring_ghz ring_node_duty_pct ring_out_duty_pct
.endc
.end
