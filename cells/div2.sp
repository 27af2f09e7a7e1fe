* div2: Elaqon TSPC divide-by-2 on a ring node (R3, R5)
*
* ck    a ring node (swings most of the rail, slow-ish edges); input load ~0.2 fF (div2 bench: 0.19-0.22 fF)
* arm   low: preset, q low, every node held by a static path (the ring may be stopped
*       for any time, armed or not); high: released by two ring-clocked static flops
* q     ck / 2, rail to rail, drives div567's input
*
* Count: the first ck rising edge that sees arm high is edge 0. Edges 0 and 1 clock the
* release through the two flops; q's first rising edge comes on ck rising edge 2 (two ck
* cycles after edge 0), then on every second ck rising edge. With div567 released on q's
* first edge, the first fb edge comes N ring cycles after edge 0.
*
* The core is the nine-transistor TSPC flop (p-latch, precharged n-stage, clocked
* n-output stage) with its output fed back to its input. The preset forces X low, Y high
* and Q3 low with no device fighting another at either ck level: X's pull-up is cut by a
* series pmos, Y only gains a pull-up, Q3 only gains a pull-down. So the core may keep
* receiving ck edges while preset (edges 0 and 1 do), and it leaves the preset as a
* clean state: X rises in the next ck-low phase and edge 2 sets Q3.

* ---- static positive-edge flop with asynchronous clear (rn low: q low at either ck level)
* Transmission-gate master-slave; the NANDs hold the clear through both latches. It only
* passes the arm level once, so it is sized small; it holds with ck stopped.
.subckt div2_sff d rn c cb q vdd vss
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
.ends div2_sff

.subckt div2 ck arm q vdd vss

* ---- input: two inverters square the ring edge; the first is the only load on ck
Ni1n a  ck vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ 2+2 fins: ~0.2 fF on the ring node (limit 1 fF)
Ni1p a  ck vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half; equal fins put the trip near vdd/2
Ni2n c  a  vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clock driver: 4 clocked gates of the core and two flops, fanout ~3
Ni2p c  a  vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clock driver, pmos half
Ni3n cb c  vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement for the release flops only (not timing-critical)
Ni3p cb c  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement, pmos half

* ---- release: arm through two ring-clocked static flops, cleared at once by arm low
xs1 arm arm c cb a1  vdd vss div2_sff
xs2 a1  arm c cb rel vdd vss div2_sff
Nrbn relb rel vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ release complement, drives three small gates
Nrbp relb rel vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ release complement, pmos half

* ---- TSPC core, positive edge, d = q3 (toggle)
* stage 1, p-latch (open while c low): x = not q3; pull-up cut and x pulled low in preset
Np1r p1 relb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ release switch on top of the stack: 4 fins so the 3-high stack still lifts x in half a cycle
Np1d p2 q3   p1  vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ data pmos, same width as the stack
Np1c x  c    p2  vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clock pmos next to x: x can only rise while c is low
Nn1d x  q3   vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ data nmos, single device: 2 fins pull x low fast
Nn1r x  relb vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ preset: x low (no fight, the pull-up is cut)
* stage 2, precharged while c low, evaluates y = not x while c high; held high in preset
Np2c y  c    vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ precharge: y must be back high within the low half-cycle
Np2r y  rel  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ preset: y high with c stopped high (x is low, no fight)
Nn2x y  x    n2  vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate pair: 4 fins, the ck-to-q path
Nn2c n2 c    vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ evaluate foot, clocked
* stage 3, clocked output: q3 = not y while c high, held while c low; held low in preset
Np3y q3 y    vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ q3 rise: the edge that becomes q
Nn3c q3 c    n3  vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ q3 fall, clocked pair
Nn3y n3 y    vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ q3 fall, clocked pair
Nn3r q3 relb vss vss nmos_rvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ preset: q3 low with c stopped low (y is high, no fight)

* ---- output: two inverters, q = q3
No1n o1 q3 vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ light load on q3 beside its own feedback
No1p o1 q3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
No2n q  o1 vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ drives div567's input and wire, a few fF
No2p q  o1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half

* ---- wire load of every local net
* (a1 and rel carry theirs inside div2_sff)
Cw1 a    vss {cwire}
Cw2 c    vss {cwire}
Cw3 cb   vss {cwire}
Cw6 relb vss {cwire}
Cw7 x    vss {cwire}
Cw8 y    vss {cwire}
Cw9 q3   vss {cwire}
Cw10 o1  vss {cwire}
Cw11 q   vss {cwire}
Cw12 p1  vss {cwire}
Cw13 p2  vss {cwire}
Cw14 n2  vss {cwire}
Cw15 n3  vss {cwire}
.ends div2
