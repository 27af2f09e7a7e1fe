* vco: 3-stage current-starved single-ended ring with a 5-bit capacitor bank per stage.
*
* vbn, vbp  gates of the coarse starving devices, from the bias's filtered coarse diodes
*           (16:1 mirrors of its 12-fin diodes; they do not move with vt)
* vfn, vfp  gates of the fine starving devices, from the bias's vt transconductor (4:1
*           mirrors of its 24-fin diodes; 26-39 % of the ring's current at vt = vmid, 34 % at tt)
* b0..b4    band code, b0 the LSB; code 0 is the fastest band (every bank switch open)
* en        low stops the ring: stage 1 is a NAND, n1 is pulled high, so out (n2) sits low
*           and n3 high; en rising starts a falling edge at n1 and out's first rising
*           edge comes two stage delays later (a known phase, R5)
* out       ring node n2, loaded by the div2 and outbuf inputs
*
* Lightly starved: each stage's starving side is two devices in parallel (slvt, l = 40n),
* coarse (192 fins on vbn/vbp) and fine (96 fins on vfn/vfp), in series with inverters of
* 120 fins that switch rail to rail.  The coarse devices copy a filtered, quiet current
* (the bias's filter sits at these gates, after its last diode); the fine devices carry
* the loop's tuning from vt, copied 4:1 from diodes of a large current so that their
* noise reaches the ring small (doc/notes/bias-second-cut.md).  288 fins a side in all,
* against the first cut's single 240-fin device on a 48:1 gate.
* l = 40n (twice minimum) on the starving devices and the inverters for flicker noise; the
* enable devices and the bank switches stay at 20n (off the signal's noise path).  The
* ring's power at 7 GHz is the osc bench's power_ring_mw at each corner; restart latency
* 52 ps (benches/blocks/vco.sp).  Each node carries
* 27 fF of fixed capacitance so that the ring's power, not
* its devices' size, sets the frequency (noise falls with power).
* Bank: 4.4 fF x 2^k per node (x cspread) through nmos lvt switches of 4 x 2^k fins (R C
* about 1 ps whatever the bit).  The devices add ~35 fF a node, so code 0 has ~62 fF and
* code 31 ~198 fF: a band step of ~7 % at the top, ~2.5 % at the bottom.
* An open bit's plate is held near vdd by 200 k (x rspread): left floating, it drifted
* below vss as its switch leaked, the switch then clamped it on every low swing, and the
* frequency fell by ~4 % over the first nanoseconds after each start (see doc/notes).
* Held high, the plate swings vdd +- vdd/2 and the open switch stays off; a closed bit's
* resistor draws 3.5 uA (50 uA at code 31, 35 uW).
.subckt vco vbn vbp vfn vfp b0 b1 b2 b3 b4 en out vdd vss

* stage 1: n3 -> n1 (NAND with en)
Nps1 sp1 vbp vdd vdd pmos_slvt l=40n nfin=192 delvtrand={mc*agauss(0,vt_sigma,1)}   $ coarse starving: 16 x the bias's 12-fin vbp diode
Npf1 sp1 vfp vdd vdd pmos_slvt l=40n nfin=96 delvtrand={mc*agauss(0,vt_sigma,1)}   $ fine starving: 4 x the bias's 24-fin vfp diode
Npi1 n1 n3 sp1 vdd pmos_slvt l=40n nfin=120 delvtrand={mc*agauss(0,vt_sigma,1)}   $ inverter: rail to rail, 120 fins against the 288 starving fins of its side
Npe n1 en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}   $ en low: holds n1 high (off while running, small)
Nni1 n1 n3 se vss nmos_slvt l=40n nfin=120 delvtrand={mc*agauss(0,vt_sigma,1)}   $ inverter
Nne se en sn1 vss nmos_slvt l=20n nfin=288 delvtrand={mc*agauss(0,vt_sigma,1)}   $ en high: NAND series device, wide so stage 1 matches 2 and 3
Cse se vss {cwire}
Nns1 sn1 vbn vss vss nmos_slvt l=40n nfin=192 delvtrand={mc*agauss(0,vt_sigma,1)}   $ coarse starving: 16 x the bias's 12-fin vbn diode
Nnf1 sn1 vfn vss vss nmos_slvt l=40n nfin=96 delvtrand={mc*agauss(0,vt_sigma,1)}   $ fine starving: 4 x the bias's 24-fin vfn diode
Cf1 n1 vss {27f*cspread}   $ fixed node capacitance: sets power for the frequency
Cb10 n1 k10 {4.4f*cspread}   $ bank bit 0
Nsw10 k10 b0 vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck10 k10 vss {cwire}
Rk10 k10 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb11 n1 k11 {8.8f*cspread}   $ bank bit 1
Nsw11 k11 b1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck11 k11 vss {cwire}
Rk11 k11 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb12 n1 k12 {17.6f*cspread}   $ bank bit 2
Nsw12 k12 b2 vss vss nmos_lvt l=20n nfin=16 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck12 k12 vss {cwire}
Rk12 k12 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb13 n1 k13 {35.2f*cspread}   $ bank bit 3
Nsw13 k13 b3 vss vss nmos_lvt l=20n nfin=32 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck13 k13 vss {cwire}
Rk13 k13 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb14 n1 k14 {70.4f*cspread}   $ bank bit 4
Nsw14 k14 b4 vss vss nmos_lvt l=20n nfin=64 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck14 k14 vss {cwire}
Rk14 k14 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cwn1 n1 vss {cwire}
Cwsp1 sp1 vss {cwire}
Cwsn1 sn1 vss {cwire}
* stage 2: n1 -> out
Nps2 sp2 vbp vdd vdd pmos_slvt l=40n nfin=192 delvtrand={mc*agauss(0,vt_sigma,1)}   $ coarse starving: 16 x the bias's 12-fin vbp diode
Npf2 sp2 vfp vdd vdd pmos_slvt l=40n nfin=96 delvtrand={mc*agauss(0,vt_sigma,1)}   $ fine starving: 4 x the bias's 24-fin vfp diode
Npi2 out n1 sp2 vdd pmos_slvt l=40n nfin=120 delvtrand={mc*agauss(0,vt_sigma,1)}   $ inverter: rail to rail, 120 fins against the 288 starving fins of its side
Nni2 out n1 sn2 vss nmos_slvt l=40n nfin=120 delvtrand={mc*agauss(0,vt_sigma,1)}   $ inverter
Nns2 sn2 vbn vss vss nmos_slvt l=40n nfin=192 delvtrand={mc*agauss(0,vt_sigma,1)}   $ coarse starving: 16 x the bias's 12-fin vbn diode
Nnf2 sn2 vfn vss vss nmos_slvt l=40n nfin=96 delvtrand={mc*agauss(0,vt_sigma,1)}   $ fine starving: 4 x the bias's 24-fin vfn diode
Cf2 out vss {27f*cspread}   $ fixed node capacitance: sets power for the frequency
Cb20 out k20 {4.4f*cspread}   $ bank bit 0
Nsw20 k20 b0 vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck20 k20 vss {cwire}
Rk20 k20 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb21 out k21 {8.8f*cspread}   $ bank bit 1
Nsw21 k21 b1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck21 k21 vss {cwire}
Rk21 k21 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb22 out k22 {17.6f*cspread}   $ bank bit 2
Nsw22 k22 b2 vss vss nmos_lvt l=20n nfin=16 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck22 k22 vss {cwire}
Rk22 k22 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb23 out k23 {35.2f*cspread}   $ bank bit 3
Nsw23 k23 b3 vss vss nmos_lvt l=20n nfin=32 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck23 k23 vss {cwire}
Rk23 k23 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb24 out k24 {70.4f*cspread}   $ bank bit 4
Nsw24 k24 b4 vss vss nmos_lvt l=20n nfin=64 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck24 k24 vss {cwire}
Rk24 k24 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cwout out vss {cwire}
Cwsp2 sp2 vss {cwire}
Cwsn2 sn2 vss {cwire}
* stage 3: out -> n3
Nps3 sp3 vbp vdd vdd pmos_slvt l=40n nfin=192 delvtrand={mc*agauss(0,vt_sigma,1)}   $ coarse starving: 16 x the bias's 12-fin vbp diode
Npf3 sp3 vfp vdd vdd pmos_slvt l=40n nfin=96 delvtrand={mc*agauss(0,vt_sigma,1)}   $ fine starving: 4 x the bias's 24-fin vfp diode
Npi3 n3 out sp3 vdd pmos_slvt l=40n nfin=120 delvtrand={mc*agauss(0,vt_sigma,1)}   $ inverter: rail to rail, 120 fins against the 288 starving fins of its side
Nni3 n3 out sn3 vss nmos_slvt l=40n nfin=120 delvtrand={mc*agauss(0,vt_sigma,1)}   $ inverter
Nns3 sn3 vbn vss vss nmos_slvt l=40n nfin=192 delvtrand={mc*agauss(0,vt_sigma,1)}   $ coarse starving: 16 x the bias's 12-fin vbn diode
Nnf3 sn3 vfn vss vss nmos_slvt l=40n nfin=96 delvtrand={mc*agauss(0,vt_sigma,1)}   $ fine starving: 4 x the bias's 24-fin vfn diode
Cf3 n3 vss {27f*cspread}   $ fixed node capacitance: sets power for the frequency
Cb30 n3 k30 {4.4f*cspread}   $ bank bit 0
Nsw30 k30 b0 vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck30 k30 vss {cwire}
Rk30 k30 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb31 n3 k31 {8.8f*cspread}   $ bank bit 1
Nsw31 k31 b1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck31 k31 vss {cwire}
Rk31 k31 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb32 n3 k32 {17.6f*cspread}   $ bank bit 2
Nsw32 k32 b2 vss vss nmos_lvt l=20n nfin=16 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck32 k32 vss {cwire}
Rk32 k32 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb33 n3 k33 {35.2f*cspread}   $ bank bit 3
Nsw33 k33 b3 vss vss nmos_lvt l=20n nfin=32 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck33 k33 vss {cwire}
Rk33 k33 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cb34 n3 k34 {70.4f*cspread}   $ bank bit 4
Nsw34 k34 b4 vss vss nmos_lvt l=20n nfin=64 delvtrand={mc*agauss(0,vt_sigma,1)}   $ switch, fins scale with C
Ck34 k34 vss {cwire}
Rk34 k34 vdd {200k*rspread}   $ holds an open bit's plate near vdd: its switch never conducts backwards
Cwn3 n3 vss {cwire}
Cwsp3 sp3 vss {cwire}
Cwsn3 sn3 vss {cwire}
.ends vco
