* cp release bench: en rises at 1 ns with gain 32 (16 uA) set and out held at 0.35 V; an up pulse
* of 70 ps (50 % points, 20 ps edges) every 2 ns from 1.5 ns, ideal complements. Charge of
* the first four pulses after en rises against the settled pulses 10 ns later
* (release_excess_pct, as benches/loop.py's pump_release_excess_pct reads it), and how far
* vbp and vbn move from their settled values over the first 8 ns.
* run: python3 benches/lib/rundeck.py benches/blocks/cp_release.sp --corner tt_0p70v_25c --cells cp
.param mc=0
.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0
Iref vdd iref 5u
vout out 0 0.35
* up: 70 ps at the 50 % points with 20 ps edges -> pw 50 ps; complement from the same source
vu0 u0 0 pulse(0 1 1.49n 20p 20p 50p 2n)
ven0 en0 0 pwl(0 0 1n 0 1.02n 1)
Eup upe 0 u0 0 {vdd}
Eupb upbe 0 vdd u0 {1}
Een ene 0 en0 0 {vdd}
* 100 ohm and 2 fF on each driven pin (an ideal source straight on gates stalls trap)
Rup upe up 100
Rupb upbe upb 100
Ren ene en 100
Cup up 0 2f
Cupb upb 0 2f
Cen en 0 2f
vdn dne 0 0
vdnb dnbe 0 {vdd}
vg0 g0e 0 0
vg1 g1e 0 0
vg2 g2e 0 0
vg3 g3e 0 0
vg4 g4e 0 0
vg5 g5e 0 {vdd}
Rdn dne dn 100
Rdnb dnbe dnb 100
Rg0 g0e g0 100
Rg1 g1e g1 100
Rg2 g2e g2 100
Rg3 g3e g3 100
Rg4 g4e g4 100
Rg5 g5e g5 100
Cdn dn 0 2f
Cdnb dnb 0 2f
Cg0 g0 0 2f
Cg1 g1 0 2f
Cg2 g2 0 2f
Cg3 g3 0 2f
Cg4 g4 0 2f
Cg5 g5 0 2f
Xcp up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out vdd vss cp
.control
tran 1p 16n 0 2p
* pulse k sits at 1.5 + 2k ns: each integral spans it (the first starts at 1.3 ns, after the
* en edge, whose own charge is release_en_edge_fc)
meas tran qr0 integ i(vout) from=1.3n to=2.5n
meas tran qr1 integ i(vout) from=3.0n to=4.5n
meas tran qr2 integ i(vout) from=5.0n to=6.5n
meas tran qr3 integ i(vout) from=7.0n to=8.5n
meas tran qs0 integ i(vout) from=11.0n to=12.5n
meas tran qs1 integ i(vout) from=13.0n to=14.5n
meas tran vbp_set avg v(xcp.vbp) from=11n to=16n
meas tran vbn_set avg v(iref) from=11n to=16n
meas tran vbp_max max v(xcp.vbp) from=0.5n to=9n
meas tran vbp_min min v(xcp.vbp) from=0.5n to=9n
meas tran vbn_max max v(iref) from=0.5n to=9n
meas tran vbn_min min v(iref) from=0.5n to=9n
meas tran qen integ i(vout) from=0.5n to=1.3n
let qset = (qs0 + qs1)/2
let release_pulse1_fc = qr0*1e15
let release_settled_fc = qset*1e15
let release_excess_pct = 100*(qr0 - qset)/qset
let release_excess2_pct = 100*(qr1 - qset)/qset
let release_excess3_pct = 100*(qr2 - qset)/qset
let release_excess4_pct = 100*(qr3 - qset)/qset
let release_vbp_dev_mv = 1000*max(abs(vbp_max - vbp_set), abs(vbp_min - vbp_set))
let release_vbn_dev_mv = 1000*max(abs(vbn_max - vbn_set), abs(vbn_min - vbn_set))
let release_en_edge_fc = qen*1e15
print release_pulse1_fc release_settled_fc release_excess_pct release_excess2_pct
print release_excess3_pct release_excess4_pct release_vbp_dev_mv release_vbn_dev_mv release_en_edge_fc
.endc
.end
