* Elaqon phase-frequency detector: two resettable rising-edge flip-flops (D tied high),
* reset by nand(up, dn) through a second NAND (its delay, no dead zone), and a latched
* `near` flag. ASAP7 lvt, minimum length unless noted. Every device carries delvtrand.
*
* rsti = (qu and qd, delayed) or rst. rst high holds both flops clear and near low.
* near: at the moment both flops are set, sample OR(qu, qd) delayed by ~30 ps; if it
* was already high the two edges were more than ~30 ps apart (not near). The sample
* flop is a static master-slave pair clocked by AND(qu, qd); it holds until the next
* comparison, a whole reference period.
.subckt pfd ref fb rst up upb dn dnb near vdd vss
* u flop, clocked by ref: x armed while ref is low, y = nand(ref, x), q set by y, cleared by rsti
Nu1 u_m rsti vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm: x precharges while clk low and no reset
Nu2 ux ref u_m vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm stack, clk pmos in series with Nu1: 2 fins as Nu1; x has the clock-low half (1 ns) to precharge, not a timing path
Nu3 ux rsti vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset disarms x (strong, nfin 2, beats nothing: p stack is off)
Nu4 uy ref vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y = nand(clk, x): static NAND
Nu5 uy ux vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y nand, pmos on x: 2 fins as the clk pmos; raises y after reset disarms x, releasing the q pull-up (part of the ~30 ps reset pulse)
Nu6 uy ref u_k vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clk on top, x at the foot: less kick into dynamic x; nfin 3, set edge
Nu7 u_k ux vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y nand foot on x, in series with Nu6: nfin 3, set edge
Nu8 uq uy vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sets q on the clock edge
Nu9 uq ref u_j vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clears q while clk high and x disarmed
Nu10 u_j uy vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ q clear stack, foot on y: 2 fins as the clk nmos above it; holds q low through a clock-high half after a reset (static)
Nu11 uq rsti vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset clears q even with clk low (wide: sets the pulse end)
Nukbp uqb uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb: keeper and output driver
Nukbn uqb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb inverter, nmos half: 2 fins as the pmos half; its loaded delay is what the nfin-1 TG is matched to (cp-pfd-static-offset note)
Nukp uq uqb vdd vdd pmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ weak keeper holds q through the clock-low half
Nukn uq uqb vss vss nmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ weak keeper, nmos half (rvt, l 60n, nfin 1, as Nukp)
* d flop, clocked by fb: x armed while fb is low, y = nand(fb, x), q set by y, cleared by rsti
Nd1 d_m rsti vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm: x precharges while clk low and no reset
Nd2 dx fb d_m vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm stack, clk pmos in series with Nd1: 2 fins as Nd1; x has the clock-low half (1 ns) to precharge, not a timing path
Nd3 dx rsti vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset disarms x (strong, nfin 2, beats nothing: p stack is off)
Nd4 dy fb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y = nand(clk, x): static NAND
Nd5 dy dx vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y nand, pmos on x: 2 fins as the clk pmos; raises y after reset disarms x, releasing the q pull-up (part of the ~30 ps reset pulse)
Nd6 dy fb d_k vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clk on top, x at the foot: less kick into dynamic x; nfin 3, set edge
Nd7 d_k dx vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y nand foot on x, in series with Nd6: nfin 3, set edge
Nd8 dq dy vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sets q on the clock edge
Nd9 dq fb d_j vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clears q while clk high and x disarmed
Nd10 d_j dy vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ q clear stack, foot on y: 2 fins as the clk nmos above it; holds q low through a clock-high half after a reset (static)
Nd11 dq rsti vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset clears q even with clk low (wide: sets the pulse end)
Ndkbp dqb dq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb: keeper and output driver
Ndkbn dqb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb inverter, nmos half: 2 fins as the pmos half; its loaded delay is what the nfin-1 TG is matched to (cp-pfd-static-offset note)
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
Nuo2p up uqb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ second stage after qb; drives 16 steering units + wire
Nuo2n up uqb vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ up driver, nmos half: drives 16 steering units + wire
Nutgn uq vdd uqt vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG, nfin 1: its delay equals the loaded qb inverter's (nfin 2 left it 6 ps fast)
Nutgp uq vss uqt vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG, pmos half, nfin 1 as the nmos half
Nuobp upb uqt vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement: TG + one stage; drives 16 steering units + wire
Nuobn upb uqt vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ upb driver, nmos half: drives 16 steering units + wire
* dn/dnb: as up/upb (TG of nfin 1, cross-coupled pair on dn/dnb), so that the dn pair crosses
* when the up pair does and the out-side switches (upb, dn) see equal windows
Ndo2p dn dqb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ second stage after qb; drives 16 steering units + wire
Ndo2n dn dqb vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dn driver, nmos half: drives 16 steering units + wire
Ndtgn dq vdd dqt vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG, nfin 1: its delay equals the loaded qb inverter's (nfin 2 left it 6 ps fast)
Ndtgp dq vss dqt vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG, pmos half, nfin 1 as the nmos half
Ndobp dnb dqt vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement: TG + one stage; drives 16 steering units + wire
Ndobn dnb dqt vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dnb driver, nmos half: drives 16 steering units + wire
* cross-coupled pairs: pull each complement pair's crossing together (nfin 2 against the
* nfin-4 drivers: strong enough to align the edges, weak enough not to slow them much)
Nuxap up upb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ up = not upb, weak: aligns the up/upb crossing (nfin 2 vs driver 4)
Nuxan up upb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ up = not upb, nmos half: as Nuxap
Nuxbp upb up vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ upb = not up, weak: the other half of the up/upb pair
Nuxbn upb up vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ upb = not up, nmos half: as Nuxbp
Ndxap dn dnb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dn = not dnb, weak: aligns the dn/dnb crossing, as Nuxap
Ndxan dn dnb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dn = not dnb, nmos half: as Nuxan
Ndxbp dnb dn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dnb = not dn, weak: as Nuxbp
Ndxbn dnb dn vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dnb = not dn, nmos half: as Nuxbn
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
