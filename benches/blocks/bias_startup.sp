* bias + vco start-up: the ring's frequency over time after the bias's en rises, to 5 us,
* against its settled value, and the coarse gate filter's corner (N3, P3, R11).
* python3 benches/lib/rundeck.py benches/blocks/bias_startup.sp --corner tt_0p70v_25c --cells bias,vco
*
* The ring needs ~50 time points a cycle, so 3 us of the ring on its bias would take hours;
* the start is measured in parts, all at band 16 with vt at vmid (fsel 01), the pump's iref
* diode (5 units of cp's nmos) on iref, and 2 fF on the ring's out in place of the div2 and
* outbuf inputs:
*  D. the coarse gate filter's corner: the bias settled (en high, the short open), a
*     small-signal current into the coarse diode vbr, the -3 dB frequency of vbn over vbr
*     (coarse_corner_mhz: the filter resistor and capacitor at the ring's gates);
*  B. the start: the operating point with en low (the bias powered down) and cal high,
*     en rising in 20 ps at 5 ns, cal falling 2.324 us after it (the logic's end of PLACE,
*     1162 reference periods: benches/lib/blockdecks.py, CYC_CAL_END), the ring stopped
*     (ring_en low) as the bias's load; the four gates vbn, vbp, vfn, vfp at each sample
*     time after en's 50 % point, to 5 us (the step where the short opens). Steps: at most 2 ps from the edge to 1 ns after it
*     (a train of breakpoints, vbk), 50 ps after that. With 50 ps from the edge on,
*     ngspice's Newton iterate went NaN within the edge at tt_0p70v_25c and ff_0p735v_m40c
*     (doc/notes/bias-power-down-weak-nodes.md);
*  A. settled: the operating point with en high and cal low, the ring (xv) running from 1 to 5.5 ns on
*     the bias (f_settled_real_ghz);
*  C. in the same run, a copy of the ring (xv2) on ideal sources for its four gates: 40 ns at the
*     settled values (warm-up: the bank plates held by 200 kohm settle over ~40 ns after a
*     start; its first 8 cycles give f_fresh_copy_ghz against the real ring's), then windows
*     of 4.5 ns at the settled values (the reference), at each sample's values, and at the
*     settled values again (copy_repeat_pct: the measure's repeatability). ring_en of the
*     copy is low for the first 0.3 ns of each window, so that each window starts at a known
*     phase; its frequency over 8 cycles. A window where the copy makes fewer than 12 rising
*     edges (too slow or stopped) gives ratio 0.
* Prints su_ratio_t<T>ns (f at sample T ns after en over f settled), within_1pct_ns and
* within_0p05pct_ns (the first sample after the last one outside +-1 % and +-0.05 %; -1 if
* none), fast_start_ns (fst's fall after en, the one-shot's length), vbn_settled and
* vbp_settled (V), coarse_corner_mhz and i_pdn_ua (the bias's supply current while en is
* low).
.param mc=0
.param enhi=1
.param ron1=0
.option method=trap
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vvt vt 0 0.35
* bias en: high throughout (enhi = 1, parts A, C, D); part B: low, rising at 5 ns
ven en 0 pwl(0 {vdd*enhi} 5n {vdd*enhi} 5.02n {vdd})
* cal: low throughout in parts A, C, D (the short open, as locked); part B: high until the
* end of PLACE, 2.324 us after en's 50 % point (5.01 ns)
vcal cal 0 pwl(0 {vdd*(1-enhi)} 2.32901u {vdd*(1-enhi)} 2.32903u 0)
* ring_en of xv: high from 1 to 5.5 ns in part A (ron1 = 1); of xv2: set by part C
vre ren 0 pwl(0 0 1n 0 1.02n {ron1*vdd} 5.5n {ron1*vdd} 5.52n 0)
vre2 ren2 0 pwl(0 0 1n 0)
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}
vfs0 fs0 0 {vdd}
vfs1 fs1 0 0
xb vt en ren cal fs0 fs1 vf iref vbn vbp vfn vfp vtok vddb 0 bias
nload iref iref 0 0 nmos_lvt l=160n nfin=10 delvtrand=0
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 ren out vdd 0 vco
cout out 0 2f
* part C: the same ring on ideal bias voltages (set by the control section)
vbn2 vbn2 0 pwl(0 0.3 1n 0.3)
vbp2 vbp2 0 pwl(0 0.3 1n 0.3)
vfn2 vfn2 0 pwl(0 0.3 1n 0.3)
vfp2 vfp2 0 pwl(0 0.3 1n 0.3)
vdd2 vdd2 0 {vdd}
xv2 vbn2 vbp2 vfn2 vfp2 b0 b1 b2 b3 b4 ren2 out2 vdd2 0 vco
cout2 out2 0 2f
* part B: a train of breakpoints that bounds the step after the en edge (set below)
vbk bk 0 pwl(0 0 1n 0)
rbk bk 0 1g
* part D: a small-signal current into the coarse diode's node vbr (zero in the other parts)
iac 0 xb.vbr dc 0 ac 1
.control
set noaskquit
let nts = 23
let ts = vector(23)
let ts[0] = 5
let ts[1] = 10
let ts[2] = 15
let ts[3] = 20
let ts[4] = 30
let ts[5] = 40
let ts[6] = 60
let ts[7] = 100
let ts[8] = 150
let ts[9] = 200
let ts[10] = 388
let ts[11] = 400
let ts[12] = 506
let ts[13] = 700
let ts[14] = 1000
let ts[15] = 1500
let ts[16] = 2000
let ts[17] = 2320
let ts[18] = 2330
let ts[19] = 2600
let ts[20] = 3000
let ts[21] = 4000
let ts[22] = 5000
let vns = vector(23)
let vps = vector(23)
let fns = vector(23)
let fps = vector(23)
let fr = vector(23)
let xlast = 0
let ylast = 0
let xx = 0
let yy = 0
let tin5 = 0
let yb = 0
let nyb = 0
let nm1 = 0
let nm2 = 0
let dyb = 0
let nrise = 0
let vh = 0
let vdv = 0
let vlast = 0
let wlast = 0
let tw = 0
let tw2 = 0
let tw3 = 0
let tw4 = 0
let tw5 = 0
let tend = 0
let j = 0
let tt1 = 0
let frep = 0
let fset = vector(6)
let k = 0
let tq = 0
let r = 0
let tin = 0
let tn = 0
let vv = 0
let ww = 0
let tk = 0
let sk = 0
* ---- D: the coarse filter's corner, the short open (en high, settled): vbr -> vbn
ac dec 20 1k 1g
let hcg = abs(v(vbn)/v(xb.vbr))
meas ac fc when hcg=0.7071 fall=1
let coarse_corner_mhz = fc/1e6
print coarse_corner_mhz
* ---- B: from the operating point with en low; en rises at 5 ns; the ring stopped
alterparam enhi=0
alterparam ron1=0
reset
set pk = ( 0 0 )
let tk = 4.99n
while tk < 6n
  let tk = tk + 2p
  let sk = 1m - sk
  set pk = ( $pk $&tk $&sk )
end
alter @vbk[pwl] = [ $pk ]
tran 0.1n 5.006u 0 50p
let vh = v(vdd)[0]/2
let vdv = v(vdd)[0]
let i_pdn_ua = -1e6*i(vddb)[0]
print i_pdn_ua
let k = 0
while k < nts
  let tq = 5.01n + ts[k]*1n
  meas tran vnq find v(vbn) at=$&tq
  meas tran vpq find v(vbp) at=$&tq
  meas tran fnq find v(vfn) at=$&tq
  meas tran fpq find v(vfp) at=$&tq
  let vns[k] = vnq
  let vps[k] = vpq
  let fns[k] = fnq
  let fps[k] = fpq
  let k = k + 1
end
meas tran fsoff when v(xb.fst)=$&vh fall=1 td=5.02n
let fast_start_ns = fsoff/1n - 5.01
print fast_start_ns
* ---- A and C: the settled bias (en high); the real ring from 1 to 5.5 ns; then its copy:
* window 0 at the settled values from 6 to 46 ns (warm-up), window 1 at the settled values
* (the reference), windows 2..nts+1 at the samples, window nts+2 at the settled values again
alterparam enhi=1
alterparam ron1=1
reset
op
let fset[2] = v(vbn)
let fset[3] = v(vbp)
let fset[4] = v(vfn)
let fset[5] = v(vfp)
let vbn_settled = fset[2]
let vbp_settled = fset[3]
print vbn_settled vbp_settled
let vlast = fset[2]
let wlast = fset[3]
let xlast = fset[4]
let ylast = fset[5]
set pn = ( 0 $&vlast )
set pp = ( 0 $&wlast )
set pfn = ( 0 $&xlast )
set pfp = ( 0 $&ylast )
set pe = ( 0 0 6n 0 6.02n $&vdv )
let j = 1
while j <= nts + 2
  let tw = 46n + 4.5n*(j - 1)
  let tw2 = tw + 20p
  let tw3 = tw + 300p
  let tw4 = tw3 + 20p
  if j = 1
    let vv = fset[2]
    let ww = fset[3]
    let xx = fset[4]
    let yy = fset[5]
  else
    if j = nts + 2
      let vv = fset[2]
      let ww = fset[3]
      let xx = fset[4]
      let yy = fset[5]
    else
      let vv = vns[j-2]
      let ww = vps[j-2]
      let xx = fns[j-2]
      let yy = fps[j-2]
    end
  end
  set pn = ( $pn $&tw $&vlast $&tw2 $&vv )
  set pp = ( $pp $&tw $&wlast $&tw2 $&ww )
  set pfn = ( $pfn $&tw $&xlast $&tw2 $&xx )
  set pfp = ( $pfp $&tw $&ylast $&tw2 $&yy )
  set pe = ( $pe $&tw $&vdv $&tw2 0 $&tw3 0 $&tw4 $&vdv )
  let vlast = vv
  let wlast = ww
  let xlast = xx
  let ylast = yy
  let j = j + 1
end
alter @vbn2[pwl] = [ $pn ]
alter @vbp2[pwl] = [ $pp ]
alter @vfn2[pwl] = [ $pfn ]
alter @vfp2[pwl] = [ $pfp ]
alter @vre2[pwl] = [ $pe ]
alter @vbk[pwl] = [ 0 0 1n 0 ]
let tend = 46n + 4.5n*(nts + 2)
tran 2p $&tend
meas tran sa when v(out)=$&vh rise=3
meas tran sb when v(out)=$&vh rise=11
let fset[0] = 8/(sb - sa)
let f_settled_real_ghz = fset[0]/1e9
print f_settled_real_ghz
meas tran qa when v(out2)=$&vh rise=3 td=6n
meas tran qb when v(out2)=$&vh rise=11 td=6n
let f_fresh_copy_ghz = 8/(qb - qa)/1e9
let f_surrogate_error_pct = 100*(f_fresh_copy_ghz/f_settled_real_ghz - 1)
print f_fresh_copy_ghz
print f_surrogate_error_pct
* rising edges of the copy, counted per window before any measure is taken on it
let yb = v(out2) gt vh
let nyb = length(yb)
let nm1 = nyb - 1
let nm2 = nyb - 2
let dyb = yb[1,$&nm1] - yb[0,$&nm2]
let tt1 = time[1,$&nm1]
let frep = 0
let j = 1
while j <= nts + 2
  let tw3 = 46n + 4.5n*(j - 1) + 0.32n
  let tw5 = tw3 + 4.18n
  let nrise = mean((dyb gt 0.5)*(tt1 gt tw3)*(tt1 lt tw5))*nm1
  if nrise >= 12
    meas tran qa when v(out2)=$&vh rise=3 td=$&tw3
    meas tran qb when v(out2)=$&vh rise=11 td=$&tw3
    if j = 1
      let fset[1] = 8/(qb - qa)
    else
      if j = nts + 2
        let frep = 8/(qb - qa)/fset[1]
      else
        let fr[j-2] = 8/(qb - qa)/fset[1]
      end
    end
  else
    if j = 1
      echo su_settled_copy_not_running
      quit 1
    end
    if j = nts + 2
      echo su_settled_copy_not_running
      quit 1
    end
    let fr[j-2] = 0
  end
  let j = j + 1
end
let copy_repeat_pct = 100*(frep - 1)
let f_settled_copy_ghz = fset[1]/1e9
print f_settled_copy_ghz
print copy_repeat_pct
let k = 0
while k < nts
  let r = fr[k]
  let tn = ts[k]
  set tns = "$&tn"
  echo su_ratio_t{$tns}ns = $&r
  if abs(r - 1) > 0.01
    let tin = ts[k]
  end
  if abs(r - 1) > 0.0005
    let tin5 = ts[k]
  end
  let k = k + 1
end
* the first sample after the last one outside +-1 % (resolution: the sample grid)
let within_1pct_ns = -1
let k = nts - 1
while k >= 0
  if ts[k] > tin
    let within_1pct_ns = ts[k]
  end
  let k = k - 1
end
print within_1pct_ns
let within_0p05pct_ns = -1
let k = nts - 1
while k >= 0
  if ts[k] > tin5
    let within_0p05pct_ns = ts[k]
  end
  let k = k - 1
end
print within_0p05pct_ns
rusage all
.endc
.end
