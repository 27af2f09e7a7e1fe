divider bench: the chain div2 -> div567 from a ring node and from a 7 GHz pulse; N, first fb edge, power
* Run: python3 benches/lib/rundeck.py benches/blocks/divider.sp --corner tt_0p70v_25c --cells div2,div567
*
* Ring case: a 3-stage inverter ring (NAND start, 1-fin inverters, 1 fF a stage: 6.9 GHz, 40 ps 10-90 % edges at tt) gives ck
* realistic edges; arm rises at 0.5 ns with the ring stopped, the ring starts at 1 ns. Its
* first rising edge is ring edge 0. For each ratio the run holds 5 fb periods; it prints
* N (ring rising edges in four fb periods, over 4; and fb period over mean ring period), the ring edge on which q first rises (div2 delay < T),
* the q edge on which fb first rises (div567 delay < 2T), their sum (must be N) and the
* delay from ring edge N to fb.
* Pulse case: ck a 7.0 GHz pulse with 20 ps edges, N 14, arm released before the first
* edge: power of div2 and of div567 (separate supplies) over 4 fb periods, steady state.

.param mc=0
.param mode=5
.param s0v={mode==6 ? 1 : 0}
.param s1v={mode==7 ? 1 : 0}
.param cst=1f
.param usering=1
.option method=trap
.option rshunt=1e9    $ 1 Gohm from every node: the DC point at ss_0p665v_m40c is NaN without it (1e10 failed here with s0 high)

Vdd  vdd  0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd5 vdd5 0 {vdd}
Vss  vss  0 0
Vs0 s0 0 {s0v*vdd}
Vs1 s1 0 {s1v*vdd}
Varm arm 0 pwl(0 0 0.495n 0 0.505n {vdd})
Ven  en  0 pwl(0 0 0.995n 0 1.005n {vdd*usering})

* ---- stimulus ring: NAND(en, r3) -> r1 -> r2 (= ck) -> r3
Nr1a r1 en  rx  vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nr1b rx r3  vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nr1c r1 en  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nr1d r1 r3  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nr2a rck r1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nr2b rck r1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nr3a r3 rck vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nr3b r3 rck vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Cr1 r1  vss {cst}
Cr2 rck vss {cst}
Cr3 r3  vss {cst}
* ---- or a 7 GHz pulse, 20 ps 10-90 % edges, first 50 % point at 1.0 ns
Vpk pck 0 pulse(0 {vdd} 0.9875n 25p 25p {0.5/7e9-25p} {1/7e9})
Rs1 rck ck {usering ? 1m : 1T}   $ selects the ring node (its load is then div2's input)
Rs2 pck ck {usering ? 1T : 1m}   $ or the pulse

xd2 ck  arm q vdd2 vss div2
xd5 q   arm s0 s1 fb vdd5 vss div567
Cfb fb vss 4f

.control
set noaskquit
foreach m 5 6 7
  alterparam mode = $m
  alterparam usering = 1
  reset
  let mm = $m
  tran 0.25p 18n 0 0.5p
  let vh = v(vdd)[0]/2
  let mm = $m
  let nn = 2*mm
  meas tran tr0 when v(rck)=$&vh rise=1
  meas tran tr10 when v(rck)=$&vh rise=11
  let tr = (tr10 - tr0)/10
  let fr = 1e-9/tr
  meas tran tr1 when v(rck)=$&vh rise=2
  meas tran tq1 when v(q)=$&vh rise=1
  meas tran tf1 when v(fb)=$&vh rise=1
  meas tran tf5 when v(fb)=$&vh rise=5
  let kq = floor((tq1 - tr0)/tr)
  let b = v(q) gt vh
  let n = length(b)
  let up = (b[1,n-1] - b[0,n-2]) gt 0
  let tt = time[1,n-1]
  let qb = up * (tt lt tf1)
  let jq = mean(qb)*length(qb) - 1
  let nfirst = kq + 2*jq
  let rb = v(rck) gt vh
  let nr = length(rb)
  let rup = (rb[1,nr-1] - rb[0,nr-2]) gt 0
  let rtt = time[1,nr-1]
  let rin = rup * (rtt ge tf1) * (rtt lt tf5)
  let nratio = mean(rin)*length(rin)/4
  let tratio = (tf5 - tf1)/(4*tr)
  let rN = nn + 1
  meas tran trn when v(rck)=$&vh rise=$&rN
  let dfb = 1e12*(tf1 - trn)
  let dq = 1e12*(tq1 - tr0 - kq*tr)
  let v10 = 0.2*vh
  let v90 = 1.8*vh
  meas tran trise trig v(rck) val=$&v10 rise=3 targ v(rck) val=$&v90 rise=3
  let trps = 1e12*trise
  echo "chain_ring_ghz_m$m = $&fr"
  echo "chain_ring_rise_ps_m$m = $&trps"
  echo "chain_n_m$m = $&nratio"
  echo "chain_n_from_period_m$m = $&tratio"
  echo "chain_q_first_ring_edge_m$m = $&kq"
  echo "chain_fb_first_q_edge_m$m = $&jq"
  echo "chain_fb_first_ring_edge_m$m = $&nfirst"
  echo "chain_fb_delay_ps_m$m = $&dfb"
  echo "chain_q_delay_ps_m$m = $&dq"
  destroy all
end

* pulse case: power at 7 GHz ck, N 14
alterparam mode = 7
alterparam usering = 0
reset
tran 0.25p 14n 0 0.5p
let vh = v(vdd)[0]/2
meas tran tfa when v(fb)=$&vh rise=2
meas tran tfb when v(fb)=$&vh rise=6
let nper = (tfb - tfa)*7e9/4
meas tran i2 avg i(vdd2) from=$&tfa to=$&tfb
meas tran i5 avg i(vdd5) from=$&tfa to=$&tfb
let p2 = -1e6*i2*2*vh
let p5 = -1e6*i5*2*vh
let pt = p2 + p5
echo "chain_pulse_n = $&nper"
echo "div2_power_uw_7g = $&p2"
echo "div567_power_uw_3p5g = $&p5"
echo "divider_power_uw_7g = $&pt"
.endc
.end
