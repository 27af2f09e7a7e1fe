* pfd bench: ref and fb at 500 MHz, fb offset swept; prints up/dn widths, near, window, power
* run: python3 benches/lib/rundeck.py benches/blocks/pfd.sp --corner tt_0p70v_25c --cells pfd
.param mc=0
.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0
* unit sources scaled to the rail by E sources, so that the control loop can move the edges
vref0 ref0 0 pulse(0 1 1n 20p 20p 0.98n 2n)
vfb0  fb0  0 pulse(0 1 1n 20p 20p 0.98n 2n)
vrst0 rst0 0 0
Eref refe 0 ref0 0 {vdd}
Efb  fbe  0 fb0  0 {vdd}
Erst rste 0 rst0 0 {vdd}
* a small source resistance on every driven pin (an ideal source on a gate alone stalls
* the trap integrator at some edge times)
Rref refe refr 100
Rfb  fbe  fbr  100
Rrst rste rst  100
Cref refr 0 2f
Cfb  fbr  0 2f
Crst rst  0 2f
* inputs come through a 2-inverter buffer, as from the reference buffer and the divider
Nbr1p refb refr vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0
Nbr1n refb refr vss vss nmos_lvt l=20n nfin=2 delvtrand=0
Nbr2p ref refb vdd vdd pmos_lvt l=20n nfin=3 delvtrand=0
Nbr2n ref refb vss vss nmos_lvt l=20n nfin=3 delvtrand=0
Nbf1p fbb fbr vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0
Nbf1n fbb fbr vss vss nmos_lvt l=20n nfin=2 delvtrand=0
Nbf2p fb fbb vdd vdd pmos_lvt l=20n nfin=3 delvtrand=0
Nbf2n fb fbb vss vss nmos_lvt l=20n nfin=3 delvtrand=0
Xpfd ref fb rst up upb dn dnb near vdd vss pfd
* the pump's steering gates as load: 16 units x nfin 4 on each of up, upb, dn, dnb
Cup up 0 3f
Cupb upb 0 3f
Cdn dn 0 3f
Cdnb dnb 0 3f
Cnear near 0 1f
.control
set noaskquit
* every vector the loops use is made here, before the first analysis, so that it lives
* in the constant plot and survives each new tran plot
let lo = 0
let hi = 0
let mid = 0
let it = 0
let j = 0
let td = 0
let o = 0
let oabs = 0
let edges = vector(2)
let sgn = vector(2)
* fb offset in ps (positive: fb late, ref leads, up is the wide pulse)
let offs = vector(7)
let offs[0] = -100
let offs[1] = -30
let offs[2] = -20
let offs[3] = 0
let offs[4] = 20
let offs[5] = 30
let offs[6] = 100
let k = 0
while k < 7
  let o = offs[k]
  let td = 1e-9 + o*1e-12
  alter @vfb0[pulse] = [ 0 1 $&td 20p 20p 0.98n 2n ]
  tran 1p 6.2n 0 1p
  let vh = v(vdd)[0]/2
  meas tran upw trig v(up) val=$&vh rise=3 targ v(up) val=$&vh fall=3
  meas tran dnw trig v(dn) val=$&vh rise=3 targ v(dn) val=$&vh fall=3
  meas tran nearv find v(near) at=6.0n
  meas tran upbx trig v(up) val=$&vh rise=3 targ v(upb) val=$&vh fall=3
  meas tran dnbx trig v(dn) val=$&vh rise=3 targ v(dnb) val=$&vh fall=3
  let off_ps = o
  let up_ps = upw*1e12
  let dn_ps = dnw*1e12
  let near_lvl = nearv/v(vdd)[0]
  let up_upb_skew_ps = upbx*1e12
  let dn_dnb_skew_ps = dnbx*1e12
  let oabs = abs(o)
  set os = "$&oabs"
  if o < 0
    set os = "m$os"
  end
  echo pfd_off{$os}_up_ps = $&up_ps
  echo pfd_off{$os}_dn_ps = $&dn_ps
  echo pfd_off{$os}_near = $&near_lvl
  echo pfd_off{$os}_up_upb_skew_ps = $&up_upb_skew_ps
  echo pfd_off{$os}_dn_dnb_skew_ps = $&dn_dnb_skew_ps
  if o = 0
    meas tran ivdd avg i(vdd) from=2n to=6n
    let pfd_power_uw = -ivdd*v(vdd)[0]*1e6
    let pfd_min_pulse_ps = (upw+dnw)/2*1e12
    echo pfd_power_uw = $&pfd_power_uw
    echo pfd_min_pulse_ps = $&pfd_min_pulse_ps
  end
  let k = k + 1
end
* near window edges: bisection on each side between 0 (near) and 80 ps (not near), in
* whole ps (some fractional edge times stall ngspice's breakpoint stepping)
let sgn[0] = 1
let sgn[1] = -1
let j = 0
while j < 2
  let lo = 0
  let hi = 80
  let it = 0
  while it < 7
    let mid = floor((lo + hi)/2)
    let td = 1e-9 + sgn[j]*mid*1e-12
    alter @vfb0[pulse] = [ 0 1 $&td 20p 20p 0.98n 2n ]
    tran 1p 4.2n 0 1p
    meas tran nv find v(near) at=4.0n
    if nv > v(vdd)[0]/2
      let lo = mid
    else
      let hi = mid
    end
    let it = it + 1
  end
  let edges[j] = sgn[j]*(lo + hi)/2
  let j = j + 1
end
let near_edge_late_ps = edges[0]
let near_edge_early_ps = edges[1]
echo near_edge_late_ps = $&near_edge_late_ps
echo near_edge_early_ps = $&near_edge_early_ps
* rst held high with both inputs toggling, fb 100 ps late: up, dn and near stay low
alter @vfb0[pulse] = [ 0 1 1.1n 20p 20p 0.98n 2n ]
alter vrst0 dc = 1
tran 1p 5n 0 1p
meas tran rst_up_max max v(up) from=1n to=5n
meas tran rst_dn_max max v(dn) from=1n to=5n
meas tran rst_near_max max v(near) from=2n to=5n
.endc
.end
