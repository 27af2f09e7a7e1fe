* bias levels at one corner: the reference (x against Vx, Iref into the pump's diode against
* Vx/Rb), the coarse gates vbn, vbp and the fine gates vfn, vfp at vt = vlo, vmid and vhi
* (the fine gain as vfn's and vfp's spans; the coarse gates' span should be ~0: they do not
* follow vt), and the supply current with en high and with en low. ring_en tied to en, cal
* low (the short open, as locked).
* python3 benches/lib/rundeck.py benches/blocks/bias_levels.sp --corner tt_0p70v_25c --cells bias
* iref feeds the pump's diode (5 units of cp's nmos) through a 0 V source that reads Iref.
.param mc=0
vddb vddb 0 {vdd}
vvt vt 0 0.35
ven en 0 {vdd}
vfs0 fs0 0 {vdd}
vfs1 fs1 0 0
vrs rsx 0 {rspread}
xb vt en en 0 fs0 fs1 vf iref vbn vbp vfn vfp vtok vddb 0 bias
vmi iref irefm 0
nload irefm irefm 0 0 nmos_lvt l=160n nfin=10 delvtrand=0
.control
set noaskquit
let vbns = vector(3)
let vbps = vector(3)
let vfns = vector(3)
let vfps = vector(3)
let k = 0
foreach v 0.25 0.35 0.45
  alter vvt dc = $v
  op
  let vbns[k] = v(vbn)
  let vbps[k] = v(vbp)
  let vfns[k] = v(vfn)
  let vfps[k] = v(vfp)
  let k = k + 1
end
alter vvt dc = 0.35
op
let x_err_pct = 100*(v(xb.x)/v(xb.t25) - 1)
let iref_err_pct = 100*(i(vmi)*50e3*v(rsx)/v(xb.t25) - 1)
let iref_ua = 1e6*i(vmi)
let v_iref = v(iref)
let v_ao = v(xb.ao)
let v_ta = v(xb.ta)
let i_on_ua = -1e6*i(vddb)
let vbn_vlo = vbns[0]
let vbn_vmid = vbns[1]
let vbn_vhi = vbns[2]
let vbp_vlo = vbps[0]
let vbp_vmid = vbps[1]
let vbp_vhi = vbps[2]
let vbn_span_mv = 1e3*(vbns[2] - vbns[0])
let vbp_span_mv = 1e3*(vbps[0] - vbps[2])
let vfn_vlo = vfns[0]
let vfn_vmid = vfns[1]
let vfn_vhi = vfns[2]
let vfp_vlo = vfps[0]
let vfp_vmid = vfps[1]
let vfp_vhi = vfps[2]
let vfn_span_mv = 1e3*(vfns[2] - vfns[0])
let vfp_span_mv = 1e3*(vfps[0] - vfps[2])
print x_err_pct
print iref_err_pct
print iref_ua
print v_iref
print v_ao
print v_ta
print i_on_ua
print vbn_vlo vbn_vmid vbn_vhi
print vbp_vlo vbp_vmid vbp_vhi
print vbn_span_mv vbp_span_mv
print vfn_vlo vfn_vmid vfn_vhi
print vfp_vlo vfp_vmid vfp_vhi
print vfn_span_mv vfp_span_mv
alter ven dc = 0
op
let i_pdn_ua = -1e6*i(vddb)
print i_pdn_ua
.endc
.end
