* bias + vco at band 9 (b0 and b3): the ring's frequency at vt = 0.3143, 0.5 and 0.6857 of
* vdd (the trips' and vmid's ratios at 0.7 V), its fine span (f(hi) - f(lo))/f(mid), and
* the bias's and the ring's supply power at vmid.  The coarse gates do not move with vt,
* so a segment settles as fast as the fine path (~1 ns).  cal low: the short open, as locked.
* python3 benches/lib/rundeck.py benches/blocks/bias_span.sp --corner C --cells bias,vco --fold
.param mc=0
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vvt vt 0 pwl(0 {0.5*vdd} 1.5n {0.5*vdd} 1.52n {0.22/0.7*vdd} 3.5n {0.22/0.7*vdd} 3.52n {0.48/0.7*vdd} 6n {0.48/0.7*vdd})
ven en 0 {vdd}
vre ren 0 pwl(0 0 20p 0 30p {vdd})
vfs0 fs0 0 {vdd}
vfs1 fs1 0 0
xb vt en ren 0 fs0 fs1 vf iref vbn vbp vfn vfp vtok vddb 0 bias
* the pump's iref diode as the bias's iref load
nload iref iref 0 0 nmos_lvt l=160n nfin=20 delvtrand=0
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vb4 b4 0 0
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 ren out vddr 0 vco
* about the div2 and outbuf inputs
cl out 0 3f
* noopiter: gmin stepping before plain Newton; the first operating point at ff_0p735v_m40c
* otherwise meets the NaN of doc/notes/bias-op-nan-ss-cold-high-supply.md
.option method=trap noopiter
.control
set noaskquit
tran 1p 6n
let half = 0.5*v(vddr)[0]
meas tran m1 when v(out)=$&half rise=1 td=0.6n
meas tran m2 when v(out)=$&half rise=6 td=0.6n
meas tran l1 when v(out)=$&half rise=1 td=2.3n
meas tran l2 when v(out)=$&half rise=6 td=2.3n
meas tran h1 when v(out)=$&half rise=1 td=4.4n
meas tran h2 when v(out)=$&half rise=6 td=4.4n
meas tran ib avg i(vddb) from=0.6n to=1.4n
meas tran ir avg i(vddr) from=0.6n to=1.4n
let f_mid_ghz = 5/(m2 - m1)/1e9
let f_lo_ghz = 5/(l2 - l1)/1e9
let f_hi_ghz = 5/(h2 - h1)/1e9
let span_pct = 100*(f_hi_ghz - f_lo_ghz)/f_mid_ghz
let p_bias_mw = -ib*v(vddb)[0]*1e3
let p_ring_mw = -ir*v(vddr)[0]*1e3
print f_lo_ghz
print f_mid_ghz
print f_hi_ghz
print span_pct
print p_bias_mw
print p_ring_mw
.endc
.end
