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
Nu2 ux ref u_m vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nu3 ux rsti vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset disarms x (strong, nfin 2, beats nothing: p stack is off)
Nu4 uy ref vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y = nand(clk, x): static NAND
Nu5 uy ux vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nu6 uy ref u_k vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clk on top, x at the foot: less kick into dynamic x; nfin 3, set edge
Nu7 u_k ux vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}
Nu8 uq uy vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sets q on the clock edge
Nu9 uq ref u_j vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clears q while clk high and x disarmed
Nu10 u_j uy vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nu11 uq rsti vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset clears q even with clk low (wide: sets the pulse end)
Nukbp uqb uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb: keeper and output driver
Nukbn uqb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nukp uq uqb vdd vdd pmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ weak keeper holds q through the clock-low half
Nukn uq uqb vss vss nmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
* d flop, clocked by fb: x armed while fb is low, y = nand(fb, x), q set by y, cleared by rsti
Nd1 d_m rsti vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ arm: x precharges while clk low and no reset
Nd2 dx fb d_m vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nd3 dx rsti vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset disarms x (strong, nfin 2, beats nothing: p stack is off)
Nd4 dy fb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ y = nand(clk, x): static NAND
Nd5 dy dx vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nd6 dy fb d_k vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clk on top, x at the foot: less kick into dynamic x; nfin 3, set edge
Nd7 d_k dx vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}
Nd8 dq dy vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sets q on the clock edge
Nd9 dq fb d_j vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ clears q while clk high and x disarmed
Nd10 d_j dy vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nd11 dq rsti vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ reset clears q even with clk low (wide: sets the pulse end)
Ndkbp dqb dq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ qb: keeper and output driver
Ndkbn dqb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Ndkp dq dqb vdd vdd pmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ weak keeper holds q through the clock-low half
Ndkn dq dqb vss vss nmos_rvt l=60n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
* reset path: ra = nand(qu, qd); rsti = nand(ra, rstb)
Nrbp rstb rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ external clear, inverted
Nrbn rstb rst vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nrapa ra uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ both set: start the reset
Nrapb ra dq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nrana ra uq ra_k vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nranb ra_k dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nrnpa rsti ra vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ rsti = nand(ra, rstb): the NAND pair is the reset delay (~30 ps pulse at tt); nfin 3 drives 2 flops
Nrnpb rsti rstb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}
Nrnna rsti ra rn_k vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}
Nrnnb rn_k rstb vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}
* up/upb: up = inverter after qb (two stages from q); upb = always-on transmission gate + one inverter,
* so the complements cross together at the steering pairs
Nuo2p up uqb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ second stage after qb; drives 16 steering units + wire
Nuo2n up uqb vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
Nutgn uq vdd uqt vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG: matches one inverter delay
Nutgp uq vss uqt vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nuobp upb uqt vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement: TG + one stage; drives 16 steering units + wire
Nuobn upb uqt vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
* dn/dnb: dn = inverter after qb (two stages from q); dnb = always-on transmission gate + one inverter,
* so the complements cross together at the steering pairs
Ndo2p dn dqb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ second stage after qb; drives 16 steering units + wire
Ndo2n dn dqb vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
Ndtgn dq vdd dqt vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ always-on TG: matches one inverter delay
Ndtgp dq vss dqt vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Ndobp dnb dqt vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ complement: TG + one stage; drives 16 steering units + wire
Ndobn dnb dqt vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
* near detector: timing-critical devices are 4 unit instances each (R13)
* o = nor(qu, qd): high while neither is set
Nnoa_0 nor_m0 uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nor, series p (unit)
Nnob_0 norb dq nor_m0 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnoc_0 norb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnod_0 norb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnoa_1 nor_m1 uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnob_1 norb dq nor_m1 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnoc_1 norb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnod_1 norb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnoa_2 nor_m2 uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnob_2 norb dq nor_m2 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnoc_2 norb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnod_2 norb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnoa_3 nor_m3 uq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnob_3 norb dq nor_m3 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnoc_3 norb uq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnod_3 norb dq vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd1p_0 nd1 norb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ window delay: nor + 5 rvt inverters (l 40n) set the +-30 ps window, units of 4
Nnd1n_0 nd1 norb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd1p_1 nd1 norb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd1n_1 nd1 norb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd1p_2 nd1 norb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd1n_2 nd1 norb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd1p_3 nd1 norb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd1n_3 nd1 norb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd2p_0 nd2 nd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd2n_0 nd2 nd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd2p_1 nd2 nd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd2n_1 nd2 nd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd2p_2 nd2 nd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd2n_2 nd2 nd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd2p_3 nd2 nd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd2n_3 nd2 nd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd3p_0 nd3 nd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd3n_0 nd3 nd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd3p_1 nd3 nd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd3n_1 nd3 nd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd3p_2 nd3 nd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd3n_2 nd3 nd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd3p_3 nd3 nd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd3n_3 nd3 nd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd4p_0 nd4 nd3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd4n_0 nd4 nd3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd4p_1 nd4 nd3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd4n_1 nd4 nd3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd4p_2 nd4 nd3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd4n_2 nd4 nd3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd4p_3 nd4 nd3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd4n_3 nd4 nd3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd5p_0 pdl nd4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd5n_0 pdl nd4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd5p_1 pdl nd4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd5n_1 pdl nd4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd5p_2 pdl nd4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd5n_2 pdl nd4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd5p_3 pdl nd4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnd5n_3 pdl nd4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
* sample clock: ck = and(qu, qd) = inv(ra), ckb = inv(ck)
Nnckp_0 nck ra vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sample clock, units of 4
Nnckn_0 nck ra vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnckp_1 nck ra vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnckn_1 nck ra vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnckp_2 nck ra vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnckn_2 nck ra vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnckp_3 nck ra vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnckn_3 nck ra vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnckbp nckb nck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nnckbn nckb nck vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
* master: transparent while ck low
Nm1n_0 pdl nckb nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master input TG (units)
Nm1p_0 pdl nck nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nm1n_1 pdl nckb nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nm1p_1 pdl nck nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nm1n_2 pdl nckb nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nm1p_2 pdl nck nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nm1n_3 pdl nckb nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nm1p_3 pdl nck nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nmip nmb nm vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master inverter
Nmin nmb nm vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nmfp nmf nmb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ master feedback (weak)
Nmfn nmf nmb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nm2n nmf nck nm vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback TG closed while ck high
Nm2p nmf nckb nm vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
* slave: transparent while ck high; s = not(sampled pdl) = near
Ns1n nmb nck ns vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave input TG
Ns1p nmb nckb ns vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nsnpa nsb ns vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sb = nand(s, rstb): rst forces far, i.e. near low
Nsnpb nsb rstb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nsnna nsb ns sn_k vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nsnnb sn_k rstb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
Nsfp nsf nsb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ slave feedback (weak)
Nsfn nsf nsb vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Ns2n nsf nckb ns vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ feedback TG closed while ck low
Ns2p nsf nck ns vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}
Nsop near nsb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ near = not(far)
Nson near nsb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}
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
