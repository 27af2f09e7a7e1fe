* Elaqon phase-frequency detector: two resettable rising-edge flip-flops (D tied high),
* reset by nand(up, dn) through a second NAND (its delay, no dead zone), and a latched
* `near` flag. ASAP7 lvt, minimum length unless noted. Every device carries delvtrand.
*
* rsti = (qu and qd, delayed) or rst. rst high holds both flops clear and near low.
* near: at the moment both flops are set, sample OR(qu, qd) delayed by ~30 ps; if it
* was already high the two edges were more than ~30 ps apart (not near). The sample
* flop is a static master-slave pair clocked by AND(qu, qd); it holds until the next
* comparison, a whole reference period.
* Matching (R13): every flop, output-driver and cross-coupled device of nfin >= 2 is built
* of nfin-1 unit instances (Name_0 carries the reason, the rest say whose unit they are).
* Folded (mc = 0) it is the same circuit; under mismatch each fin draws its own offset,
* so each device's share of the up/dn timing offset falls by sqrt(nfin). A scan of
* +20 mV on one device at a time (pfd + cp pair at zero input offset, tt) put the
* qb inverters, the set pmos Nu8/Nd8, the output drivers and the always-on TGs on top,
* each worth 0.5-1.6 ps of static offset per sigma (doc/notes/pfd-mismatch-static-offset.md).
.subckt pfd ref fb rst up upb dn dnb near vdd vss
* u flop, clocked by ref: x armed while ref is low, y = nand(ref, x), q set by y, cleared by rsti
Nu1_0 u_m rsti vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm: x precharges while clk low and no reset [2 units of nfin 1: one offset each, R13]
Nu1_1 u_m rsti vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu1
Nu2_0 ux ref u_m vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm stack, clk pmos in series with Nu1: 2 fins as Nu1; x has the clock-low half (1 ns) to precharge, not a timing path [2 units of nfin 1: one offset each, R13]
Nu2_1 ux ref u_m vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu2
Nu3_0 ux rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset disarms x (strong, nfin 2, beats nothing: p stack is off) [2 units of nfin 1: one offset each, R13]
Nu3_1 ux rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu3
Nu4_0 uy ref vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y = nand(clk, x): static NAND [2 units of nfin 1: one offset each, R13]
Nu4_1 uy ref vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu4
Nu5_0 uy ux vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y nand, pmos on x: 2 fins as the clk pmos; raises y after reset disarms x, releasing the q pull-up (part of the ~30 ps reset pulse) [2 units of nfin 1: one offset each, R13]
Nu5_1 uy ux vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu5
Nu6_0 uy ref u_k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clk on top, x at the foot: less kick into dynamic x; nfin 3, set edge [3 units of nfin 1: one offset each, R13]
Nu6_1 uy ref u_k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu6
Nu6_2 uy ref u_k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu6
Nu7_0 u_k ux vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y nand foot on x, in series with Nu6: nfin 3, set edge [3 units of nfin 1: one offset each, R13]
Nu7_1 u_k ux vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu7
Nu7_2 u_k ux vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu7
Nu8_0 uq uy vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sets q on the clock edge [3 units of nfin 1: one offset each, R13]
Nu8_1 uq uy vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu8
Nu8_2 uq uy vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu8
Nu9_0 uq ref u_j vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clears q while clk high and x disarmed [2 units of nfin 1: one offset each, R13]
Nu9_1 uq ref u_j vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu9
Nu10_0 u_j uy vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ q clear stack, foot on y: 2 fins as the clk nmos above it; holds q low through a clock-high half after a reset (static) [2 units of nfin 1: one offset each, R13]
Nu10_1 u_j uy vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu10
Nu11_0 uq rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset clears q even with clk low (wide: sets the pulse end) [3 units of nfin 1: one offset each, R13]
Nu11_1 uq rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu11
Nu11_2 uq rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nu11
Nukbp_0 uqb uq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb: keeper and output driver [2 units of nfin 1: one offset each, R13]
Nukbp_1 uqb uq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nukbp
Nukbn_0 uqb uq vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb inverter, nmos half: 2 fins as the pmos half; its loaded delay is what the nfin-1 TG is matched to (cp-pfd-static-offset note) [2 units of nfin 1: one offset each, R13]
Nukbn_1 uqb uq vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nukbn
Nukp uq uqb vdd vdd pmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ weak keeper holds q through the clock-low half
Nukn uq uqb vss vss nmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ weak keeper, nmos half (rvt, l 60n, nfin 1, as Nukp)
* d flop, clocked by fb: x armed while fb is low, y = nand(fb, x), q set by y, cleared by rsti
Nd1_0 d_m rsti vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm: x precharges while clk low and no reset [2 units of nfin 1: one offset each, R13]
Nd1_1 d_m rsti vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd1
Nd2_0 dx fb d_m vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm stack, clk pmos in series with Nd1: 2 fins as Nd1; x has the clock-low half (1 ns) to precharge, not a timing path [2 units of nfin 1: one offset each, R13]
Nd2_1 dx fb d_m vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd2
Nd3_0 dx rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset disarms x (strong, nfin 2, beats nothing: p stack is off) [2 units of nfin 1: one offset each, R13]
Nd3_1 dx rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd3
Nd4_0 dy fb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y = nand(clk, x): static NAND [2 units of nfin 1: one offset each, R13]
Nd4_1 dy fb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd4
Nd5_0 dy dx vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y nand, pmos on x: 2 fins as the clk pmos; raises y after reset disarms x, releasing the q pull-up (part of the ~30 ps reset pulse) [2 units of nfin 1: one offset each, R13]
Nd5_1 dy dx vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd5
Nd6_0 dy fb d_k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clk on top, x at the foot: less kick into dynamic x; nfin 3, set edge [3 units of nfin 1: one offset each, R13]
Nd6_1 dy fb d_k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd6
Nd6_2 dy fb d_k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd6
Nd7_0 d_k dx vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y nand foot on x, in series with Nd6: nfin 3, set edge [3 units of nfin 1: one offset each, R13]
Nd7_1 d_k dx vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd7
Nd7_2 d_k dx vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd7
Nd8_0 dq dy vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sets q on the clock edge [3 units of nfin 1: one offset each, R13]
Nd8_1 dq dy vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd8
Nd8_2 dq dy vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd8
Nd9_0 dq fb d_j vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clears q while clk high and x disarmed [2 units of nfin 1: one offset each, R13]
Nd9_1 dq fb d_j vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd9
Nd10_0 d_j dy vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ q clear stack, foot on y: 2 fins as the clk nmos above it; holds q low through a clock-high half after a reset (static) [2 units of nfin 1: one offset each, R13]
Nd10_1 d_j dy vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd10
Nd11_0 dq rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset clears q even with clk low (wide: sets the pulse end) [3 units of nfin 1: one offset each, R13]
Nd11_1 dq rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd11
Nd11_2 dq rsti vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nd11
Ndkbp_0 dqb dq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb: keeper and output driver [2 units of nfin 1: one offset each, R13]
Ndkbp_1 dqb dq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndkbp
Ndkbn_0 dqb dq vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb inverter, nmos half: 2 fins as the pmos half; its loaded delay is what the nfin-1 TG is matched to (cp-pfd-static-offset note) [2 units of nfin 1: one offset each, R13]
Ndkbn_1 dqb dq vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndkbn
Ndkp dq dqb vdd vdd pmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ weak keeper holds q through the clock-low half
Ndkn dq dqb vss vss nmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ weak keeper, nmos half (rvt, l 60n, nfin 1, as Ndkp)
* reset path: ra = nand(qu, qd); rsti = nand(ra, rstb)
Nrbp rstb rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ external clear, inverted
Nrbn rstb rst vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ external clear inverter, nmos half: 2 fins as Nrbp; rst is a static control (standby, force), not a timing path
Nrapa ra uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ both set: start the reset
Nrapb ra dq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ra = nand(qu, qd), pmos on qd: 2 fins as Nrapa; with the rsti nand it sets the ~30 ps reset pulse (pfd bench)
Nrana ra uq ra_k vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ra nand, series nmos on qu: 2 fins; with the rsti nand it sets the ~30 ps reset pulse (pfd bench)
Nranb ra_k dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ra nand, series nmos on qd: 2 fins as Nrana; sets the reset pulse with it
Nrnpa rsti ra vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ rsti = nand(ra, rstb): the NAND pair is the reset delay (~30 ps pulse at tt); nfin 3 drives 2 flops
Nrnpb rsti rstb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ rsti nand, pmos on rstb: nfin 3 drives 2 flops
Nrnna rsti ra rn_k vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ rsti nand, series nmos on ra: nfin 3 drives 2 flops
Nrnnb rn_k rstb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ rsti nand, series nmos on rstb: nfin 3 drives 2 flops
* up/upb: up = inverter after qb (two stages from q); upb = always-on transmission gate + one inverter.
* The TG (nfin 1) is as slow as the loaded qb inverter, and a cross-coupled pair of inverters
* on up/upb holds the complements' crossing together against the pump's unequal gate loads:
* a 4-6 ps skew between the complements left 0.42 fC a cycle (10 ps of static offset)
Nuo2p_0 up uqb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ second stage after qb; drives 16 steering units + wire [4 units of nfin 1: one offset each, R13]
Nuo2p_1 up uqb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuo2p
Nuo2p_2 up uqb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuo2p
Nuo2p_3 up uqb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuo2p
Nuo2n_0 up uqb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ up driver, nmos half: drives 16 steering units + wire [4 units of nfin 1: one offset each, R13]
Nuo2n_1 up uqb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuo2n
Nuo2n_2 up uqb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuo2n
Nuo2n_3 up uqb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuo2n
Nutgn uq vdd uqt vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG, nfin 1: its delay equals the loaded qb inverter's (nfin 2 left it 6 ps fast)
Nutgp uq vss uqt vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG, pmos half, nfin 1 as the nmos half
Nuobp_0 upb uqt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement: TG + one stage; drives 16 steering units + wire [4 units of nfin 1: one offset each, R13]
Nuobp_1 upb uqt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuobp
Nuobp_2 upb uqt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuobp
Nuobp_3 upb uqt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuobp
Nuobn_0 upb uqt vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ upb driver, nmos half: drives 16 steering units + wire [4 units of nfin 1: one offset each, R13]
Nuobn_1 upb uqt vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuobn
Nuobn_2 upb uqt vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuobn
Nuobn_3 upb uqt vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuobn
* dn/dnb: as up/upb (TG of nfin 1, cross-coupled pair on dn/dnb), so that the dn pair crosses
* when the up pair does and the out-side switches (upb, dn) see equal windows
Ndo2p_0 dn dqb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ second stage after qb; drives 16 steering units + wire [4 units of nfin 1: one offset each, R13]
Ndo2p_1 dn dqb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndo2p
Ndo2p_2 dn dqb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndo2p
Ndo2p_3 dn dqb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndo2p
Ndo2n_0 dn dqb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dn driver, nmos half: drives 16 steering units + wire [4 units of nfin 1: one offset each, R13]
Ndo2n_1 dn dqb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndo2n
Ndo2n_2 dn dqb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndo2n
Ndo2n_3 dn dqb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndo2n
Ndtgn dq vdd dqt vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG, nfin 1: its delay equals the loaded qb inverter's (nfin 2 left it 6 ps fast)
Ndtgp dq vss dqt vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG, pmos half, nfin 1 as the nmos half
Ndobp_0 dnb dqt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement: TG + one stage; drives 16 steering units + wire [4 units of nfin 1: one offset each, R13]
Ndobp_1 dnb dqt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndobp
Ndobp_2 dnb dqt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndobp
Ndobp_3 dnb dqt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndobp
Ndobn_0 dnb dqt vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dnb driver, nmos half: drives 16 steering units + wire [4 units of nfin 1: one offset each, R13]
Ndobn_1 dnb dqt vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndobn
Ndobn_2 dnb dqt vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndobn
Ndobn_3 dnb dqt vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndobn
* cross-coupled pairs: pull each complement pair's crossing together (nfin 2 against the
* nfin-4 drivers: strong enough to align the edges, weak enough not to slow them much)
Nuxap_0 up upb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ up = not upb, weak: aligns the up/upb crossing (nfin 2 vs driver 4) [2 units of nfin 1: one offset each, R13]
Nuxap_1 up upb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuxap
Nuxan_0 up upb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ up = not upb, nmos half: as Nuxap [2 units of nfin 1: one offset each, R13]
Nuxan_1 up upb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuxan
Nuxbp_0 upb up vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ upb = not up, weak: the other half of the up/upb pair [2 units of nfin 1: one offset each, R13]
Nuxbp_1 upb up vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuxbp
Nuxbn_0 upb up vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ upb = not up, nmos half: as Nuxbp [2 units of nfin 1: one offset each, R13]
Nuxbn_1 upb up vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Nuxbn
Ndxap_0 dn dnb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dn = not dnb, weak: aligns the dn/dnb crossing, as Nuxap [2 units of nfin 1: one offset each, R13]
Ndxap_1 dn dnb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndxap
Ndxan_0 dn dnb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dn = not dnb, nmos half: as Nuxan [2 units of nfin 1: one offset each, R13]
Ndxan_1 dn dnb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndxan
Ndxbp_0 dnb dn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dnb = not dn, weak: as Nuxbp [2 units of nfin 1: one offset each, R13]
Ndxbp_1 dnb dn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndxbp
Ndxbn_0 dnb dn vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dnb = not dn, nmos half: as Nuxbn [2 units of nfin 1: one offset each, R13]
Ndxbn_1 dnb dn vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of Ndxbn
* near detector: timing-critical devices are 4 unit instances each (R13)
* o = nor(qu, qd): high while neither is set
Nnoa_0 nor_m0 uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p (unit)
Nnob_0 norb dq nor_m0 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p on qd (unit, stack 1 of 4)
Nnoc_0 norb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, n on qu (unit, 1 of 4)
Nnod_0 norb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, n on qd (unit, 1 of 4)
Nnoa_1 nor_m1 uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p on qu (unit, stack 2 of 4)
Nnob_1 norb dq nor_m1 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p on qd (unit, stack 2 of 4)
Nnoc_1 norb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the nor's n on qu
Nnod_1 norb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the nor's n on qd
Nnoa_2 nor_m2 uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p on qu (unit, stack 3 of 4)
Nnob_2 norb dq nor_m2 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p on qd (unit, stack 3 of 4)
Nnoc_2 norb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the nor's n on qu
Nnod_2 norb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the nor's n on qd
Nnoa_3 nor_m3 uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p on qu (unit, stack 4 of 4)
Nnob_3 norb dq nor_m3 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p on qd (unit, stack 4 of 4)
Nnoc_3 norb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the nor's n on qu
Nnod_3 norb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the nor's n on qd
Nnd1p_0 nd1 norb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay: nor + 5 rvt inverters (l 40n) set the +-30 ps window, units of 4
Nnd1n_0 nd1 norb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 1, nmos half (rvt, l 40n), units of 4
Nnd1p_1 nd1 norb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 1, pmos
Nnd1n_1 nd1 norb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 1, nmos
Nnd1p_2 nd1 norb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 1, pmos
Nnd1n_2 nd1 norb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 1, nmos
Nnd1p_3 nd1 norb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 1, pmos
Nnd1n_3 nd1 norb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 1, nmos
Nnd2p_0 nd2 nd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 2 of 5 (rvt, l 40n: sets the +-30 ps window), units of 4
Nnd2n_0 nd2 nd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 2, nmos half (rvt, l 40n), units of 4
Nnd2p_1 nd2 nd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 2, pmos
Nnd2n_1 nd2 nd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 2, nmos
Nnd2p_2 nd2 nd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 2, pmos
Nnd2n_2 nd2 nd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 2, nmos
Nnd2p_3 nd2 nd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 2, pmos
Nnd2n_3 nd2 nd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 2, nmos
Nnd3p_0 nd3 nd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 3 of 5 (rvt, l 40n: sets the +-30 ps window), units of 4
Nnd3n_0 nd3 nd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 3, nmos half (rvt, l 40n), units of 4
Nnd3p_1 nd3 nd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 3, pmos
Nnd3n_1 nd3 nd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 3, nmos
Nnd3p_2 nd3 nd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 3, pmos
Nnd3n_2 nd3 nd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 3, nmos
Nnd3p_3 nd3 nd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 3, pmos
Nnd3n_3 nd3 nd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 3, nmos
Nnd4p_0 nd4 nd3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 4 of 5 (rvt, l 40n: sets the +-30 ps window), units of 4
Nnd4n_0 nd4 nd3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 4, nmos half (rvt, l 40n), units of 4
Nnd4p_1 nd4 nd3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 4, pmos
Nnd4n_1 nd4 nd3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 4, nmos
Nnd4p_2 nd4 nd3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 4, pmos
Nnd4n_2 nd4 nd3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 4, nmos
Nnd4p_3 nd4 nd3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 4, pmos
Nnd4n_3 nd4 nd3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 4, nmos
Nnd5p_0 pdl nd4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 5 of 5 (rvt, l 40n: sets the +-30 ps window), units of 4
Nnd5n_0 pdl nd4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay inverter 5, nmos half (rvt, l 40n), units of 4
Nnd5p_1 pdl nd4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 5, pmos
Nnd5n_1 pdl nd4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 5, nmos
Nnd5p_2 pdl nd4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 5, pmos
Nnd5n_2 pdl nd4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 5, nmos
Nnd5p_3 pdl nd4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 5, pmos
Nnd5n_3 pdl nd4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of window delay inverter 5, nmos
* sample clock: ck = and(qu, qd) = inv(ra), ckb = inv(ck)
Nnckp_0 nck ra vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sample clock, units of 4
Nnckn_0 nck ra vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sample clock, nmos half (units of 4; minimum size)
Nnckp_1 nck ra vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the sample clock inverter, pmos
Nnckn_1 nck ra vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the sample clock inverter, nmos
Nnckp_2 nck ra vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the sample clock inverter, pmos
Nnckn_2 nck ra vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the sample clock inverter, nmos
Nnckp_3 nck ra vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the sample clock inverter, pmos
Nnckn_3 nck ra vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the sample clock inverter, nmos
Nnckbp nckb nck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ckb = not ck: 2 fins for a fan-out of ~4 (4 master TG units, the slave TG, a feedback TG)
Nnckbn nckb nck vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ckb = not ck, nmos half: 2 fins, as Nnckbp
* master: transparent while ck low
Nm1n_0 pdl nckb nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master input TG (units)
Nm1p_0 pdl nck nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master input TG, pmos half (units of 4; minimum size)
Nm1n_1 pdl nckb nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the master input TG, nmos
Nm1p_1 pdl nck nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the master input TG, pmos
Nm1n_2 pdl nckb nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the master input TG, nmos
Nm1p_2 pdl nck nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the master input TG, pmos
Nm1n_3 pdl nckb nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the master input TG, nmos
Nm1p_3 pdl nck nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the master input TG, pmos
Nmip nmb nm vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master inverter
Nmin nmb nm vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master inverter, nmos half: 2 fins as Nmip; drives the slave TG and its weak feedback, held a whole period
Nmfp nmf nmb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master feedback (weak)
Nmfn nmf nmb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master feedback, nmos half (weak: rvt, l 40n, nfin 1)
Nm2n nmf nck nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback TG closed while ck high
Nm2p nmf nckb nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback TG, pmos half; minimum size
* slave: transparent while ck high; s = not(sampled pdl) = near
Ns1n nmb nck ns vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave input TG
Ns1p nmb nckb ns vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave input TG, pmos half: 2 fins as Ns1n; passes nmb within the ck-high half
Nsnpa nsb ns vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sb = nand(s, rstb): rst forces far, i.e. near low
Nsnpb nsb rstb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sb nand, pmos on rstb: 2 fins as Nsnpa; rstb is a static clear
Nsnna nsb ns sn_k vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sb nand, series nmos on s: 2 fins; drives near's inverter (2 fins) and the weak feedback
Nsnnb sn_k rstb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sb nand, series nmos on rstb: 2 fins as Nsnna (series pair)
Nsfp nsf nsb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave feedback (weak)
Nsfn nsf nsb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave feedback, nmos half (weak: rvt, l 40n, nfin 1)
Ns2n nsf nckb ns vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback TG closed while ck low
Ns2p nsf nck ns vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback TG, pmos half; minimum size
Nsop near nsb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ near = not(far)
Nson near nsb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ near = not(far), nmos half: 2 fins as Nsop; near is a flag held for the next period into one logic input
* wire load on every local net
Cw0 u_m vss {cwire}
Cw1 ux vss {cwire}
Cw2 uy vss {cwire}
Cw3 u_k vss {cwire}
Cw4 uq vss {cwire}
Cw5 u_j vss {cwire}
Cw6 uqb vss {cwire}
Cw7 d_m vss {cwire}
Cw8 dx vss {cwire}
Cw9 dy vss {cwire}
Cw10 d_k vss {cwire}
Cw11 dq vss {cwire}
Cw12 d_j vss {cwire}
Cw13 dqb vss {cwire}
Cw14 rstb vss {cwire}
Cw15 ra vss {cwire}
Cw16 ra_k vss {cwire}
Cw17 rn_k vss {cwire}
Cw18 rsti vss {cwire}
Cw19 uqt vss {cwire}
Cw20 dqt vss {cwire}
Cw21 nor_m0 vss {cwire}
Cw22 nor_m1 vss {cwire}
Cw23 nor_m2 vss {cwire}
Cw24 nor_m3 vss {cwire}
Cw25 nd1 vss {cwire}
Cw26 nd2 vss {cwire}
Cw27 nd3 vss {cwire}
Cw28 nd4 vss {cwire}
Cw29 norb vss {cwire}
Cw30 pdl vss {cwire}
Cw31 nck vss {cwire}
Cw32 nckb vss {cwire}
Cw33 nm vss {cwire}
Cw34 nmb vss {cwire}
Cw35 nmf vss {cwire}
Cw36 ns vss {cwire}
Cw37 sn_k vss {cwire}
Cw38 nsb vss {cwire}
Cw39 nsf vss {cwire}
.ends pfd
