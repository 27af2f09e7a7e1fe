div567 bench: divide ratio, count and delay to out's first edge, preset, input load, highest dividing frequency, each ratio
* Run: python3 benches/lib/rundeck.py benches/blocks/div567.sp --corner tt_0p70v_25c --cells div567
*
* ck is a pulse of 20 ps 10-90 % edges (25 ps 0-100 %; above 14 GHz 35 % of the period).
* Pulse edge k (50 % point) is at te0 + k T. arm rises in the low phase before pulse edge 4,
* which is release edge 0; out's first rising edge is expected on release edge M-1
* (pulse edge M+3), then every M edges. For each M and frequency the run holds K = 6 out
* periods; it divides correctly when out has exactly K rising edges, none early, the first
* on edge M-1 plus the 3.5 GHz delay (within T/2), the K-th exactly (K-1) M periods later,
* and out swings 10-90 % of the rail. out drives 4 fF (pfd fb input, logic, wire).
* Last run ("hold", M = 7, 3.5 GHz): arm rises at 1 ns with ck stopped low, ck starts 20 ns
* later, then arm falls while ck runs.

.param mc=0
.param mode=5
.param s0v={mode==6 ? 1 : 0}
.param s1v={mode==7 ? 1 : 0}
.param fck=2e9
.param tck={1/fck}
.param tedge={min(25p, 0.35*tck)}
.param te0=50p
.param tarm={te0+3.75*tck}
.param tdis=1
.option method=trap
.option rshunt=1e10   $ 10 Gohm from every node: the DC point at ss_0p665v_m40c is NaN without it

Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckin 0 pulse(0 {vdd} {te0-tedge/2} {tedge} {tedge} {tck/2-tedge} {tck})
Vcm ckin ck 0
Varm arm 0 pwl(0 0 {tarm-5p} 0 {tarm+5p} {vdd} {tdis-5p} {vdd} {tdis+5p} 0)
Vs0 s0 0 {s0v*vdd}
Vs1 s1 0 {s1v*vdd}
xd ck arm s0 s1 out vdd vss div567
Cl out vss 4f

.control
set noaskquit
set fall = 100
foreach m 5 6 7
  alterparam mode = $m
  set fmax = 0
  set d0 = 0
  foreach f 3.5e9 7e9 8.5e9 10e9 12e9 14e9 16e9 18e9 20e9 22e9 24e9 26e9
    alterparam fck = $f
    reset
    let tk = 1/$f
    let mm = $m
    let tstop = 50p + (3 + mm + 5*mm)*tk + 1.5*tk
    tran 0.25p $&tstop 0 0.5p
    let vh = v(vdd)[0]/2
    let tk = 1/$f
    let mm = $m
    let te = 50p
    let b = v(out) gt vh
    let n = length(b)
    let up = (b[1,n-1] - b[0,n-2]) gt 0
    let tt = time[1,n-1]
    let nq = floor(mean(up)*length(up) + 0.5)
    let early = up * (tt lt (te + (mm + 2)*tk))
    let nearly = floor(mean(early)*length(early) + 0.5)
    let pass = (nq eq 6) and (nearly eq 0)
    let ratio = 0
    let t1 = 0
    let dly = 0
    let kq = -1
    if nq >= 1
      meas tran tq1 when v(out)=$&vh rise=1
      let t1 = tq1
      let kq = floor((t1 - te)/tk) - 4
      let dly = t1 - te - (kq + 4)*tk
    end
    if nq >= 6
      meas tran tq6 when v(out)=$&vh rise=6
      let ratio = (tq6 - t1)/(5*tk)
      meas tran qmax max v(out) from=$&t1 to=$&tstop
      let t2 = t1 + tk
      meas tran qmin min v(out) from=$&t2 to=$&tstop
      let pass = pass and (abs(ratio - mm) lt 0.005) and (qmax gt 1.8*vh) and (qmin lt 0.2*vh)
    end
    if $f eq 3.5e9
      if $m eq 5
        meas tran qin integ i(vcm) from=30p to=150p
        let cin = 1e15*qin/(2*vh)
        echo "div567_cin_ff = $&cin"
      end
      echo "div567_first_edge_m$m = $&kq"
      let dps = 1e12*dly
      echo "div567_delay_ps_3p5g_ref_m$m = $&dps"
      set d0 = "$&dly"
    end
    let lat = t1 - te - (3 + mm)*tk
    let pass = pass and (abs(lat - $d0) lt tk/2)
    let fg = $f/1e9
    let dps = 1e12*lat
    echo "M $m at $&fg GHz: out edges $&nq, early $&nearly, ratio $&ratio, delay from edge M-1 $&dps ps, pass $&pass"
    if $f eq 8.5e9
      echo "div567_pass_8p5g_m$m = $&pass"
      echo "div567_ratio_8p5g_m$m = $&ratio"
    end
    if pass > 0
      set fmax = "$&fg"
      destroy all
    else
      destroy all
      break
    end
  end
  echo "div567_fmax_ghz_m$m = $fmax"
  let fa = $fall
  let fb = $fmax
  if fb < fa
    set fall = $fmax
  end
end
echo "div567_fmax_ghz = $fall"

* hold: M = 7, arm up at 1 ns with ck stopped, ck from 20 ns at 3.5 GHz, arm down after 3 out periods
alterparam mode = 7
alterparam fck = 3.5e9
alterparam te0 = 20.05n
alterparam tarm = 1n
alterparam tdis = 26.2n
reset
tran 0.25p 28n 0 0.5p
let vh = v(vdd)[0]/2
let tk = 1/3.5e9
let te = 20.05n
let b = v(out) gt vh
let n = length(b)
let up = (b[1,n-1] - b[0,n-2]) gt 0
let tt = time[1,n-1]
let nq = floor(mean(up)*length(up) + 0.5)
let before = up * (tt lt (te + 5.5*tk))
let nbefore = floor(mean(before)*length(before) + 0.5)
let after = up * (tt gt 26.2n)
let nafter = floor(mean(after)*length(after) + 0.5)
let kq = -1
let dh = 0
if nq >= 1
  meas tran tq1 when v(out)=$&vh rise=1
  let kq = floor((tq1 - te)/tk)
  let dh = 1e12*(tq1 - te - kq*tk)
end
meas tran qend max v(out) from=26.4n to=28n
let qendr = qend/(2*vh)
meas tran qpre max v(out) from=0.1n to=20n
let qprer = qpre/(2*vh)
echo "div567_hold_first_edge = $&kq"
echo "div567_hold_delay_ps = $&dh"
echo "div567_hold_early_edges = $&nbefore"
echo "div567_preset_outmax_frac = $&qprer"
echo "div567_disarm_edges = $&nafter"
echo "div567_disarm_outmax_frac = $&qendr"
.endc
.end
