* div567: Elaqon divide-by-5/6/7 after div2 (R3, R5, R9)
*
* ck    div2's q (up to 7 GHz nominal, rated 8.5 GHz at the ss corners); input ~0.2 fF
* arm   low: preset, every node held by a static path, out low; high: released through
*       one ck-clocked static flop and a clock-gate latch
* s0 s1 divide by 5 (s1 s0 = 00), 6 (01), 7 (10; 11 also gives 7); static while arm is low
* out   fb: one rising edge every M ck cycles, a pulse one ck period wide; drives ~5 fF
*
* Count: the first ck rising edge that sees arm high is edge 0. It sets the release flop;
* the clock-gate latch opens the counter's clock in the following low phase, so edge 1 is
* the counter's first edge. From its preset state 1100 the counter reaches 1000 (out
* rises) on edge M-1. With div2 (q first rises on ring edge 2) the first fb edge comes on
* ring edge 2 + 2 (M-1) = N: N ring cycles after the first ring edge that sees arm high.
*
* Counter: a twisted-ring (Johnson) shift register of four TSPC flops, b2..b4 shifting
* b1, b1 fed back as NOR(b3, b2 s5, b4 s7):
*   /5  b1' = NOR(b2,b3)  1100 0110 0011 0001 1000 (five states)
*   /6  b1' = NOT b3      1100 1110 0111 0011 0001 1000 (six)
*   /7  b1' = NOR(b3,b4)  1100 1110 0111 0011 0001 0000 1000 (seven)
* Only one bit changes a clock, so out = b1 AND NOT b2 (high in state 1000 only) has no
* glitch, and its rising edge is b1's, one clocked TSPC stage after the ck edge. /5 and /7
* recover from any state; /6 has a parasitic pair 0101 <-> 1010 reached only through a
* fault (an edge lost past the rated frequency): arm low clears it.
* The feedback NOR sits in flop 1's input latch (one gate level from b to the flop).
* While the gate latch is closed the counter clock rests low, so each preset is one
* device on a flop output that no other device fights: TSPC stages 1 and 2 are static at
* clock low and stage 3 is off.

* ---- static positive-edge flop with asynchronous clear (rn low: q low at either ck level)
* Transmission-gate master-slave; the NANDs hold the clear through both latches. It passes
* the arm level once, so it is sized small; it holds with ck stopped.
.subckt div567_sff d rn c cb q vdd vss
Nt1n d  cb m  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master TG, open while ck low
Nt1p d  c  m  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master TG, pmos half
Nm1p mb m  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND(m,rn): clear forces mb high
Nm2p mb rn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND, clear pull-up
Nm1n mb m  mx  vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair, 2 fins to match one pmos
Nm2n mx rn vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair
Nf1n mf mb vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master keeper inverter, minimum
Nf1p mf mb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master keeper inverter, minimum
Nt2n mf c  m  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master feedback TG, closed while ck high
Nt2p mf cb m  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master feedback TG, pmos half
Nt3n mb c  s  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave TG, open while ck high
Nt3p mb cb s  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave TG, pmos half
Nq1n q  s  vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output inverter: drives the next flop or the release inverter
Nq1p q  s  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output inverter, pmos half
Ns1p sf q  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND(q,rn): slave keeper that also holds the clear
Ns2p sf rn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND, clear pull-up
Ns1n sf q  sx  vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair
Ns2n sx rn vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair
Nt4n sf cb s  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave feedback TG, closed while ck low
Nt4p sf c  s  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave feedback TG, pmos half
Cw1 m  vss {cwire}
Cw2 mb vss {cwire}
Cw3 mf vss {cwire}
Cw4 s  vss {cwire}
Cw5 sf vss {cwire}
Cw6 q  vss {cwire}
Cw7 mx vss {cwire}
Cw8 sx vss {cwire}
.ends div567_sff

.subckt div567 ck arm s0 s1 out vdd vss

* ---- input: two inverters; the first is the only load on ck
Ni1n  a    ck   vss  vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ 2+2 fins: ~0.2 fF on div2's q
Ni1p  a    ck   vdd  vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half, trip near vdd/2
Ni2n  c    a    vss  vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ drives the gate NAND, the release flop and the latch
Ni2p  c    a    vdd  vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
Ni3n  cb   c    vss  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement for the flop and latch gates only
Ni3p  cb   c    vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement, pmos half

* ---- release: arm sampled by ck edge 0, passed by a latch open while ck is low
xs1 arm arm c cb a1 vdd vss div567_sff
Nl1n  l    cb   a1   vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ latch input gate, open while ck low
Nl1p  l    c    a1   vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ latch input gate, pmos half
Nl2p  lb   l    vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND(l,arm): arm low clears the latch at either ck level
Nl3p  lb   arm  vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND, clear pull-up
Nl2n  lb   l    lx   vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair
Nl3n  lx   arm  vss  vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair
Nl4n  en   lb   vss  vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ en: counter release and clock enable
Nl4p  en   lb   vdd  vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ en, pmos half
Nl5n  l    c    en   vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ latch keeper gate, closed while ck high
Nl5p  l    cb   en   vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ latch keeper gate, pmos half
Nebn  enb  en   vss  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ preset gate drive for the two nmos presets
Nebp  enb  en   vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half

* ---- clock gate: cg = c AND en; en only changes while c is low, so no runt pulse
Ng1p  gn   c    vdd  vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND(c,en), clock input
Ng2p  gn   en   vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND, enable input (static while running)
Ng1n  gn   c    gx   vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair, clock input next to the output
Ng2n  gx   en   vss  vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair, enable at the foot
Ng3n  cg   gn   vss  vss nmos_lvt l=20n nfin=5 delvtrand={mc*agauss(0,vt_sigma,1)}  $ counter clock driver: ~32 clocked fins of four flops, fanout ~3
Ng3p  cg   gn   vdd  vdd pmos_lvt l=20n nfin=5 delvtrand={mc*agauss(0,vt_sigma,1)}  $ counter clock driver, pmos half

* ---- mode: s5 high for /5, s7 (= s1) high for /7, both low for /6
Nd1p  dd   s0   vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NOR(s0,s1), static
Nd2p  s5   s1   dd   vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NOR series pmos
Nd1n  s5   s0   vss  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NOR
Nd2n  s5   s1   vss  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NOR

* ---- flop 1, b1 = z1: TSPC with the feedback NOR in its input latch, preset high
* stage 1: x1 = NOR(z3, z2 s5, z4 s7) while cg low (only its fall can pass while cg high)
N1u1  u1   z3   vdd  vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pull-up stack of four: 4 fins each so x1 rises within half a cycle
N1u2  u2   z2   u1   vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z2 term, parallel to s5
N1u3  u2   s5   u1   vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ on unless /5
N1u4  u3   z4   u2   vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z4 term, parallel to s7
N1u5  u3   s1   u2   vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ on unless /7 (s7 = s1)
N1u6  x1   cg   u3   vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clock pmos next to x1
N1d1  x1   z3   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ b3 term
N1d2  x1   z2   w1   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ b2 term (with s5)
N1d3  w1   s5   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ selects b2 for /5
N1d4  x1   z4   w2   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ b4 term (with s7)
N1d5  w2   s1   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ selects b4 for /7
* stage 2: y1 precharged while cg low, = not x1 while cg high; stage 3: z1 = not y1 while cg high
N1p2  y1   cg   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ precharge
N1n2  y1   x1   k1   vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate pair
N1c2  k1   cg   vss  vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate foot, clocked
N1p3  z1   y1   vdd  vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z rise
N1n3  z1   cg   m1   vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z fall, clocked pair
N1c3  m1   y1   vss  vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z fall, clocked pair
N1pr  z1   en   vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ preset b1 = 1 while en is low (stage 3 is off then)

* ---- flop 2, b2 = z2 = b1 delayed: d = zb1, preset 1
Nb1n  zb1  z1   vss  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ zb1 = not z1: the non-critical shift path
Nb1p  zb1  z1   vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
N2p1  v2   zb1  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 data pmos
N2c1  x2   cg   v2   vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 clock pmos: x rises only while cg low
N2n1  x2   zb1  vss  vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 data nmos
* stage 2: y2 precharged while cg low, = not x2 while cg high; stage 3: z2 = not y2 while cg high
N2p2  y2   cg   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ precharge
N2n2  y2   x2   k2   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate pair
N2c2  k2   cg   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate foot, clocked
N2p3  z2   y2   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z rise
N2n3  z2   cg   m2   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z fall, clocked pair
N2c3  m2   y2   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z fall, clocked pair
N2pr  z2   en   vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ preset b2 = 1 while en is low (stage 3 is off then)

* ---- flop 3, b3 = z3 = b2 delayed: d = zb2, preset 0
Nb2n  zb2  z2   vss  vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ zb2 = not z2: the non-critical shift path
Nb2p  zb2  z2   vdd  vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
N3p1  v3   zb2  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 data pmos
N3c1  x3   cg   v3   vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 clock pmos: x rises only while cg low
N3n1  x3   zb2  vss  vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 data nmos
* stage 2: y3 precharged while cg low, = not x3 while cg high; stage 3: z3 = not y3 while cg high
N3p2  y3   cg   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ precharge
N3n2  y3   x3   k3   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate pair
N3c2  k3   cg   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate foot, clocked
N3p3  z3   y3   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z rise
N3n3  z3   cg   m3   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z fall, clocked pair
N3c3  m3   y3   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z fall, clocked pair
N3pr  z3   enb  vss  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ preset b3 = 0 while en is low (stage 3 is off then)

* ---- flop 4, b4 = z4 = b3 delayed: d = zb3, preset 0
Nb3n  zb3  z3   vss  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ zb3 = not z3: the non-critical shift path
Nb3p  zb3  z3   vdd  vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
N4p1  v4   zb3  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 data pmos
N4c1  x4   cg   v4   vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 clock pmos: x rises only while cg low
N4n1  x4   zb3  vss  vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ stage 1 data nmos
* stage 2: y4 precharged while cg low, = not x4 while cg high; stage 3: z4 = not y4 while cg high
N4p2  y4   cg   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ precharge
N4n2  y4   x4   k4   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate pair
N4c2  k4   cg   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate foot, clocked
N4p3  z4   y4   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z rise
N4n3  z4   cg   m4   vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z fall, clocked pair
N4c3  m4   y4   vss  vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ z fall, clocked pair
N4pr  z4   enb  vss  vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ preset b4 = 0 while en is low (stage 3 is off then)

* ---- out = b1 AND NOT b2 (state 1000): rising edge one NAND and one inverter after z1
No1n  on   z1   ox   vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND(z1,zb2): z1 at the output, its fall starts out's rise
No2n  ox   zb2  vss  vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND series pair
No1p  on   z1   vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND pull-up
No2p  on   zb2  vdd  vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NAND pull-up
No3n  out  on   vss  vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output: pfd fb input, logic and wire, ~5 fF
No3p  out  on   vdd  vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output, pmos half

* ---- wire load of every local net (a1 carries its own inside div567_sff)
Cw1 a vss {cwire}
Cw2 c vss {cwire}
Cw3 cb vss {cwire}
Cw4 l vss {cwire}
Cw5 lb vss {cwire}
Cw6 en vss {cwire}
Cw7 enb vss {cwire}
Cw8 gn vss {cwire}
Cw9 cg vss {cwire}
Cw10 s5 vss {cwire}
Cw11 x1 vss {cwire}
Cw12 y1 vss {cwire}
Cw13 z1 vss {cwire}
Cw14 zb1 vss {cwire}
Cw15 x2 vss {cwire}
Cw16 y2 vss {cwire}
Cw17 z2 vss {cwire}
Cw18 zb2 vss {cwire}
Cw19 x3 vss {cwire}
Cw20 y3 vss {cwire}
Cw21 z3 vss {cwire}
Cw22 zb3 vss {cwire}
Cw23 x4 vss {cwire}
Cw24 y4 vss {cwire}
Cw25 z4 vss {cwire}
Cw26 on vss {cwire}
Cw27 out vss {cwire}
Cw28 lx vss {cwire}
Cw29 gx vss {cwire}
Cw30 dd vss {cwire}
Cw31 u1 vss {cwire}
Cw32 u2 vss {cwire}
Cw33 u3 vss {cwire}
Cw34 w1 vss {cwire}
Cw35 w2 vss {cwire}
Cw36 k1 vss {cwire}
Cw37 m1 vss {cwire}
Cw38 v2 vss {cwire}
Cw39 k2 vss {cwire}
Cw40 m2 vss {cwire}
Cw41 v3 vss {cwire}
Cw42 k3 vss {cwire}
Cw43 m3 vss {cwire}
Cw44 v4 vss {cwire}
Cw45 k4 vss {cwire}
Cw46 m4 vss {cwire}
Cw47 ox vss {cwire}
.ends div567
