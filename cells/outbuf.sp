* outbuf: Elaqon output buffer with glitch-free enable (R7, R12, D7)
*
* ck   one ring node: most of the rail, slow-ish edges, 5-10 GHz
* en   out_en from the logic, asynchronous to ck
* ren  the ring's enable (ring_en): low while the ring is stopped
* out  forwarded clock into cload (the lane driver's input), low while disabled
*
* ck -||- a -[I1]- s1 -[I2]- s2 -+-[NAND]- gb -[I3]- out        (out in phase with ck)
*      Cc   \_Rf_/               |     ^
*                                |     l <- latch, open while s2 is low <- FF3 <- FF2 <- FF1 <- en
*                                +--> clocks FF1, FF2 (rising s2), FF3 (falling s2), the latch;
*                                     each through a local inverter of its own for its inverse
* The slicer I1 is biased at its own trip point by Rf, so it switches at the mean of the
* AC-coupled ck whatever the ring node's common mode and I1's own offset (R12). en passes
* two flops on rising s2 (resolution time, R7), then a third on falling s2, then a latch
* that is open only while s2 is low, so the NAND's enable input changes only while its
* clock input is low: every pulse that leaves is whole. The third flop launches while s2
* is low, half a period away from the rising s2 edge that closes the latch (D7: with the
* second flop feeding the latch directly, both acted on the same rising edge and its
* slave, clocked by s1 ahead of s2, opened before that edge; the latch held by ~5 ps).
* Each flop and the latch take s2's inverse from a local inverter, not from s1, so no
* slave opens before its own edge and s1 drives I2 alone. Duty-critical devices are
* parallel unit instances, one mismatch draw per unit (R12, R13): I1 4 units (its own
* offset is cancelled by the self-bias), I2, the NAND and I3 8 units each.
* Rest level: while ren is low (ring stopped, n2 low) a is held at vss, so s1 sits high and
* s2 low, and the three flops are cleared (the first two on their slave, the third, whose
* clock then stands high, on its master): the clocks stand at the rails, q1 = q2 = q3 =
* l = 0, out low, and the stopped circuit has one operating point. Left free, the
* self-biased slicer rested at its trip point and clocked the flops and the latch at
* mid-rail, where their keepers are metastable (doc/notes/outbuf-rest-level.md).
* On ren rising, a returns to the trip point through Rf within about a nanosecond; the
* logic raises out_en at the earliest 32 reference cycles (64 ns) after the ring's restart
* (after a run of near and vtok on a standby exit, D6; after lock on a cold start).
* Measured (benches/blocks/outbuf.sp, ck a 0.25 V sine): duty 50.26/50.14/49.99 % at
* 5/6/7 GHz at tt_0p70v_25c, 50.15/50.03/49.90 % at ss_0p665v_m40c; 113 uW at 7 GHz (tt),
* 0.51 fF on ck, 20/16 ps edges into cload (tt); en toggled at 8 phases: no runt,
* narrowest pulse 49.9 % (tt) and 49.7 % (ss_0p665v_m40c) of a period, first pulse
* 2.2-3.1 periods after en; 1.75 uW at rest (ren low, tt).
* With the ring and bias (benches/duty.py, cload on out, the div2 load on the ring node):
* duty 49.81/49.69/49.56 % at 5/6/7 GHz at tt_0p70v_25c, 49.50/49.34/49.17 % at
* ss_0p665v_m40c, nominal; over 30 seeds of vt_sigma, no trim, 46.57-52.85 % (tt) and
* 46.38-52.03 % (ss_0p665v_m40c). out_en falling and rising at 16 phases of a 7 GHz period
* around a ring stop: narrowest pulse 49.4 % (tt) and 49.0 % (ss_0p665v_m40c) of a period,
* smallest swing 102 % of vdd.
.subckt outbuf ck en ren out vdd vss

* ---- rest level while the ring is stopped (ren low)
Nrei1 renb ren vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ren inverter: static, smallest device
Nrei2 renb ren vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ren inverter, pmos half
Nar  a renb vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ holds a at vss while stopped: sinks Rf's ~1.8 uA; rvt 1 fin keeps its load and leakage on a small

* ---- AC-coupled self-biased slicer
Cc  ck a  {1.5f*cspread}       $ coupling: ~0.5 fF seen from ck in series with I1's gates
Rf  a  s1 {400k*rspread}       $ self-bias at I1's trip point; with I1's gain the high-pass corner is far below 5 GHz
Nsn1 s1 a vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I1, 4 x 1 fin: small gate so Cc's divider keeps most of the swing
Nsn2 s1 a vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I1 unit
Nsn3 s1 a vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I1 unit
Nsn4 s1 a vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I1 unit
Nsp1 s1 a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I1 pmos, n = p fins (ASAP7 drives alike)
Nsp2 s1 a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I1 unit
Nsp3 s1 a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I1 unit
Nsp4 s1 a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I1 unit

* ---- I2: restores s1 to the rail; clocks the flops, the latch and the NAND
Nrn1 s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I2, 8 x 1 fin: fan-out ~2 of I1; 8 draws halve the variance of 4
Nrn2 s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrn3 s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrn4 s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrn5 s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrn6 s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrn7 s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrn8 s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrp1 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I2 pmos
Nrp2 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrp3 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrp4 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrp5 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrp6 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrp7 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nrp8 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit

* ---- enable: three static flops, then the latch (D7). Each flop and the latch take their
* clock's inverse from a local inverter on s2 (not from s1, which runs ahead of s2 by I2's
* delay: with s1 as the inverse, a rising-edge slave opened through its pmos before s2
* rose). X1 and X2 (rising s2) resolve en (R7); X3 (falling s2) launches q3 while s2 is
* low, so the latch's input changes only while the NAND is held, half a period away from
* the rising s2 edge that closes the latch.
Nc1n s2b1 s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ X1's own clock inverse: 1 fin drives X1's 6 fins of ckb gates (fan-out ~3)
Nc1p s2b1 s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half, n = p fins
Nc2n s2b2 s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ X2's own clock inverse, as X1's
Nc2p s2b2 s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
Nc3n s2b3 s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ X3's clock (its ck is s2's inverse: it launches on falling s2), as X1's
Nc3p s2b3 s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
Nc4n s2bl s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ the latch's own clock inverse: 1 fin drives its 2 fins of gates
Nc4p s2bl s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
X1 en q1 s2 s2b1 ren vdd vss outbuf_dff
X2 q1 q2 s2 s2b2 ren vdd vss outbuf_dff
X3 q2 q3 s2b3 s2 renb vdd vss outbuf_dffn

* ---- latch open while s2 is low: pass gate q3 -> l, kept by an inverter pair and a
* feedback gate that is on while s2 is high (no series stacks, as in the flops)
Nln1 q3 s2bl l vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pass nmos, on while s2 low (s2bl high)
Nlp1 q3 s2 l vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pass pmos, on while s2 low
Nln2 lb l vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ latch inverter
Nlp2 lb l vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ latch inverter
Nln3 lf lb vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)} $ keeper inverter, weak (rvt 1 fin)
Nlp3 lf lb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)} $ keeper inverter
Nln4 lf s2 l vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, on while s2 high
Nlp4 lf s2bl l vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, pmos half

* ---- NAND(s2, l): clock input on top of the stack (nearest gb), enable below
Ngn1 gb s2 gm vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clock nmos, 8 x 3 fins: the series pair 1.5x the pmos, sized with I3 for 50 % at tt
Ngn2 gb s2 gm vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngn3 gb s2 gm vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngn4 gb s2 gm vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngn5 gb s2 gm vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngn6 gb s2 gm vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngn7 gb s2 gm vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngn8 gb s2 gm vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nge1 gm l vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ enable nmos, in every falling edge of gb: units too
Nge2 gm l vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nge3 gm l vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nge4 gm l vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nge5 gm l vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nge6 gm l vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nge7 gm l vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nge8 gm l vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngp1 gb s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clock pmos, 8 x 2 fins
Ngp2 gb s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngp3 gb s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngp4 gb s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngp5 gb s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngp6 gb s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngp7 gb s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngp8 gb s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Ngp9 gb l vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ enable pmos: holds gb high (out low) while disabled

* ---- I3: output driver into cload (20 fF)
Non1 out gb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I3, 8 x 3 fins: 20/16 ps rise/fall into 20 fF (8 x 2: 29 ps rise)
Non2 out gb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Non3 out gb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Non4 out gb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Non5 out gb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Non6 out gb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Non7 out gb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Non8 out gb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nop1 out gb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ I3 pmos, as strong as the nmos: out's rise and fall set the duty
Nop2 out gb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nop3 out gb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nop4 out gb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nop5 out gb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nop6 out gb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nop7 out gb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nop8 out gb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit

* ---- wire load of every local net
Cw1 a   vss {cwire}
Cw2 s1  vss {cwire}
Cw3 s2  vss {cwire}
Cw4 q1  vss {cwire}
Cw5 q2  vss {cwire}
Cw13 q3 vss {cwire}
Cw14 s2b1 vss {cwire}
Cw15 s2b2 vss {cwire}
Cw16 s2b3 vss {cwire}
Cw17 s2bl vss {cwire}
Cw6 l   vss {cwire}
Cw7 lb  vss {cwire}
Cw8 lf  vss {cwire}
Cw9 gb vss {cwire}
Cw10 gm vss {cwire}
Cw11 out vss {cwire}
Cw12 renb vss {cwire}
.ends outbuf

* Static master-slave flip-flop on the rising edge of ck (ckb its complement), q = d;
* rstb low clears it (q low) while the clocks rest with ck low.
* Pass gates and inverters only, no series stacks: every node is driven in both clock
* phases, so the flop holds through a stopped ring and the operating point is well posed
* (stacked first cuts, TSPC and clocked inverters, left nodes between two off devices that
* ss_0p665v_m40c could not solve: doc/notes/outbuf-stacked-node-op.md).
* lvt 1-2 fins: the gate passes whole pulses at 10 GHz at ss_0p665v_m40c; not
* duty-critical (not in the clock path).
.subckt outbuf_dff d q ck ckb rstb vdd vss
* master: m = d while ck is low; kept through the feedback gate while ck is high
Nm1 d   ckb m   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ input gate, on while ck is low
Nm2 d   ck  m   vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ input gate, pmos half
Nm3 mb  m   vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master inverter, drives the slave gate
Nm4 mb  m   vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master inverter
Nm5 mf  mb  vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ keeper inverter, weak (rvt 1 fin)
Nm6 mf  mb  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ keeper inverter
Nm7 mf  ck  m   vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, on while ck is high
Nm8 mf  ckb m   vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, pmos half
* slave: s = mb = not d while ck is high; kept while ck is low; q = not s = d
Ns1 mb  ck  s   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave gate, on while ck is high
Ns2 mb  ckb s   vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave gate, pmos half
Ns3 q   s   vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output inverter: q driven in both phases
Ns4 q   s   vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output inverter
Ns5 sf  q   vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ keeper inverter, weak
Ns6 sf  q   vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ keeper inverter
Ns7 sf  ckb s   vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, on while ck is low
Ns8 sf  ck  s   vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, pmos half
Nsr s   rstb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clear while rstb low: s high, q low; 2 lvt fins beat the keeper (rvt 1 fin behind a 1-fin gate)
Cw1 m   vss {cwire}
Cw2 mb  vss {cwire}
Cw3 mf  vss {cwire}
Cw4 s   vss {cwire}
Cw5 sf  vss {cwire}
Cw6 q   vss {cwire}
.ends outbuf_dff

* Static master-slave flip-flop as outbuf_dff (q = d on the rising edge of ck), cleared on
* its master: X3 takes s2's inverse as ck, so while the ring is stopped (s2 low) its ck
* stands high, its master holds and its slave is open. rst high pulls m low, so mb, s
* and the slave's output follow: q low. (outbuf_dff's clear on s would fight the open
* slave gate here.)
.subckt outbuf_dffn d q ck ckb rst vdd vss
* master: m = d while ck is low; kept through the feedback gate while ck is high
Nm1 d   ckb m   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ input gate, on while ck is low
Nm2 d   ck  m   vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ input gate, pmos half
Nm3 mb  m   vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master inverter, drives the slave gate
Nm4 mb  m   vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master inverter
Nm5 mf  mb  vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ keeper inverter, weak (rvt 1 fin)
Nm6 mf  mb  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ keeper inverter
Nm7 mf  ck  m   vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, on while ck is high
Nm8 mf  ckb m   vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, pmos half
* slave: s = mb = not d while ck is high; kept while ck is low; q = not s = d
Ns1 mb  ck  s   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave gate, on while ck is high
Ns2 mb  ckb s   vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave gate, pmos half
Ns3 q   s   vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output inverter: q driven in both phases
Ns4 q   s   vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output inverter
Ns5 sf  q   vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ keeper inverter, weak
Ns6 sf  q   vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ keeper inverter
Ns7 sf  ckb s   vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, on while ck is low
Ns8 sf  ck  s   vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback gate, pmos half
Nmr m   rst vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clear while rst high (ck high, master closed): m low, q low; 2 lvt fins beat the keeper (rvt 1 fin behind a 1-fin gate)
Cw1 m   vss {cwire}
Cw2 mb  vss {cwire}
Cw3 mf  vss {cwire}
Cw4 s   vss {cwire}
Cw5 sf  vss {cwire}
Cw6 q   vss {cwire}
.ends outbuf_dffn
