div2 bench: divide ratio, count and delay to q's first edge, preset, input load, highest dividing frequency
* Run: python3 benches/lib/rundeck.py benches/blocks/div2.sp --corner tt_0p70v_25c --cells div2
*
* ck is a pulse of 20 ps 10-90 % edges (25 ps 0-100 %); above 14 GHz the edges shrink to
* 35 % of the period so the pulse keeps a flat top. Pulse edge k (50 % point) is at
* te0 + k T. arm rises in the low phase before pulse edge 4, which is release edge 0;
* q's first rising edge is expected on release edge 2 (pulse edge 6). Each frequency runs
* K = 20 q periods; it divides correctly when q has exactly K rising edges, none before
* release edge 1, the first one at edge 2 plus the 1 GHz delay (within T/2), the K-th one
* exactly 2 (K-1) periods later, and q swings 10-90 % of the rail.
* Last run ("hold"): arm rises at 1 ns with ck stopped low, ck starts 20 ns later (the
* preset and release must hold statically), then arm falls while ck runs (preset again).

.param mc=0
.param fck=1e9
.param tck={1/fck}
.param tedge={min(25p, 0.35*tck)}
.param te0=50p
.param tarm={te0+3.75*tck}
.param tdis=1
.option method=trap
.option rshunt=1e10   $ 10 Gohm from every node: the DC point at ss_0p665v_m40c is NaN without it (stacked off devices leave nodes floating)

Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckin 0 pulse(0 {vdd} {te0-tedge/2} {tedge} {tedge} {tck/2-tedge} {tck})
Vcm ckin ck 0
Varm arm 0 pwl(0 0 {tarm-5p} 0 {tarm+5p} {vdd} {tdis-5p} {vdd} {tdis+5p} 0)
xd ck arm q vdd vss div2
Cl q vss 2f

.control
set noaskquit
set fmax = 0
set d0 = 0
foreach f 3e9 7e9 10e9 12e9 14e9 16e9 17e9 18e9 19e9 20e9 22e9 24e9 26e9 28e9 30e9
  alterparam fck = $f
  reset
  let tk = 1/$f
  let tstop = 50p + 44*tk + 1.5*tk
  tran 0.25p $&tstop 0 0.5p
  let vh = v(vdd)[0]/2
  let tk = 1/$f
  let te = 50p
  let b = v(q) gt vh
  let n = length(b)
  let up = (b[1,n-1] - b[0,n-2]) gt 0
  let tt = time[1,n-1]
  let nq = floor(mean(up)*length(up) + 0.5)
  let early = up * (tt lt (te + 5*tk))
  let nearly = floor(mean(early)*length(early) + 0.5)
  let pass = (nq eq 20) and (nearly eq 0)
  let ratio = 0
  let t1 = 0
  let dly = 0
  let kq = -1
  if nq >= 1
    meas tran tq1 when v(q)=$&vh rise=1
    let t1 = tq1
    let kq = floor((t1 - te)/tk) - 4
    let dly = t1 - te - (kq + 4)*tk
  end
  if nq >= 20
    meas tran tq20 when v(q)=$&vh rise=20
    let ratio = (tq20 - t1)/(19*tk)
    meas tran qmax max v(q) from=$&t1 to=$&tstop
    let t2 = t1 + tk
    meas tran qmin min v(q) from=$&t2 to=$&tstop
    let pass = pass and (abs(ratio - 2) lt 0.005) and (qmax gt 1.8*vh) and (qmin lt 0.2*vh)
  end
  if $f eq 3e9
    meas tran qin integ i(vcm) from=30p to=150p
    let cin = 1e15*qin/(2*vh)
    echo "div2_cin_ff = $&cin"
    echo "div2_first_edge = $&kq"
    let dps = 1e12*dly
    echo "div2_delay_ps_3g = $&dps"
    set d0 = "$&dly"
  end
  let lat = t1 - te - 6*tk
  let pass = pass and (abs(lat - $d0) lt tk/2)
  let fg = $f/1e9
  let fgi = floor(fg + 0.5)
  let dps = 1e12*lat
  echo "at $&fg GHz: q edges $&nq, early $&nearly, ratio $&ratio, delay from edge 2 $&dps ps, pass $&pass"
  if $f eq 7e9
    echo "div2_delay_ps_7g = $&dps"
    let lta = 1e12*(t1 - (te + 3.75*tk))
    echo "div2_arm_to_q_ps_7g = $&lta"
  end
  if $f eq 14e9
    echo "div2_pass_14g = $&pass"
    echo "div2_ratio_14g = $&ratio"
  end
  if pass > 0
    set fmax = "$&fg"
    destroy all
  else
    destroy all
    break
  end
end
echo "div2_fmax_ghz = $fmax"

* hold: arm up at 1 ns with ck stopped, ck from 20 ns at 7 GHz, arm down after 10 q periods
alterparam fck = 7e9
alterparam te0 = 20.05n
alterparam tarm = 1n
alterparam tdis = 23.0n
reset
tran 0.25p 24n 0 0.5p
let vh = v(vdd)[0]/2
let tk = 1/7e9
let te = 20.05n
let b = v(q) gt vh
let n = length(b)
let up = (b[1,n-1] - b[0,n-2]) gt 0
let tt = time[1,n-1]
let before = up * (tt lt te)
let nbefore = floor(mean(before)*length(before) + 0.5)
let after = up * (tt gt 23.0n)
let nafter = floor(mean(after)*length(after) + 0.5)
let nq = floor(mean(up)*length(up) + 0.5)
let kq = -1
let dh = 0
if nq >= 1
  meas tran tq1 when v(q)=$&vh rise=1
  let kq = floor((tq1 - te)/tk)
  let dh = 1e12*(tq1 - te - kq*tk)
end
meas tran qend max v(q) from=23.2n to=24n
let qendr = qend/(2*vh)
echo "div2_hold_first_edge = $&kq"
echo "div2_hold_delay_ps = $&dh"
echo "div2_hold_early_edges = $&nbefore"
echo "div2_disarm_edges = $&nafter"
echo "div2_disarm_qmax_frac = $&qendr"
.endc
.end
