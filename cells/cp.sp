* Elaqon charge pump: current steering, replica-servoed source, gain x 2.5 uA (g4..g0).
*
* Unit current source: lvt, l 160n (8x minimum: output resistance and matching), nfin 4
* (2.5 uA at a moderate overdrive, so that the source stays saturated down to ~0.15 V).
* iref (5 uA in) -> diode of 2 units -> vbn. Sink bit k = 2^k nmos units on gn_k;
* source bit k = 2^k pmos units on gp_k. A bit is on when g_k and en are high: its gate
* node is passed vbn / vbp, else tied to the rail (no series switch eats headroom).
* Steering: the source current goes to out (up) or to dmy (upb), the sink current from
* out (dn) or from dmy (dnb): the sources never switch off. dmy follows out through a
* unity-gain buffer (OTA B), so the sources see the same drain voltage either way.
* Matching (R8): a replica leg (16 pmos units, 16 on-steering units each side, 16 nmos
* units) has its middle node x servoed to out by OTA A, which sets vbp: the pmos unit
* then carries exactly the nmos unit current at the drain voltages of the real pump,
* over the whole window, including where the pmos source leaves saturation near vdd.
* Both OTAs are a complementary pair (nmos pair and pmos pair, mirror loads, outputs
* tied) so that their input range covers 0.2 to 0.5 V at 0.665 V. Replica and OTAs stay
* on while en is low, so vbp is settled when the pump is released (R5).
* Steering and mirror devices are unit instances, >= 16 a set (R13).
.subckt cp up upb dn dnb g0 g1 g2 g3 g4 en iref out vdd vss
* --- reference: 5 uA into 2 diode units
Nref_0 iref iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ diode: iref 5 uA = 2 units of 2.5 uA
Nref_1 iref iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the iref diode, 2.5 uA
Cvbn iref vss {200f*cspread}  $ vbn is iref itself: quiet it against switching kick
* --- pmos bias for the OTA tails: 2 nmos units sink 5 uA from a 2-unit pmos diode
Npbn_0 vbpb iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ 5 uA
Npbn_1 vbpb iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the vbpb sink, 2.5 uA
Npbd_0 vbpb vbpb vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos diode, 5 uA
Npbd_1 vbpb vbpb vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the vbpb pmos diode, 2.5 uA
* --- bit gates: gate node on vbn/vbp when g_k and en, else on the rail
Ne0pa e0b g0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ enable nand (static, minimum)
Ne0pb e0b en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 0 enable nand, pmos on en (static, minimum)
Ne0na e0b g0 e0k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 0 enable nand, series nmos on g0 (static, minimum)
Ne0nb e0k en vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 0 enable nand, series nmos on en (static, minimum)
Ne0ip e0 e0b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e0 = not e0b; minimum size
Ne0in e0 e0b vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e0 = not e0b, nmos half; minimum size
Ntn0n gn0 e0 iref vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pass vbn (DC only: minimum)
Ntn0p gn0 e0b iref vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pass vbn, pmos half (DC only), size as Ntn0n
Ncn0 gn0 e0b vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: sink gates to vss
Ntp0n gp0 e0 vbp vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pass vbp
Ntp0p gp0 e0b vbp vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pass vbp, pmos half; size as the vbn pass (Ntn0p)
Ncp0 gp0 e0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: source gates to vdd
Ne1pa e1b g1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1 enable nand, pmos on g1 (static, minimum)
Ne1pb e1b en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1 enable nand, pmos on en (static, minimum)
Ne1na e1b g1 e1k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1 enable nand, series nmos on g1 (static, minimum)
Ne1nb e1k en vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1 enable nand, series nmos on en (static, minimum)
Ne1ip e1 e1b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e1 = not e1b; minimum size
Ne1in e1 e1b vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e1 = not e1b, nmos half; minimum size
Ntn1n gn1 e1 iref vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1: pass vbn (DC only), size as Ntn0n
Ntn1p gn1 e1b iref vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1: pass vbn, pmos half (DC only), size as Ntn0p
Ncn1 gn1 e1b vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1 off: sink gates to vss; size as Ncn0
Ntp1n gp1 e1 vbp vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1: pass vbp; size as Ntp0n
Ntp1p gp1 e1b vbp vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1: pass vbp, pmos half; size as Ntp0p
Ncp1 gp1 e1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 1 off: source gates to vdd; size as Ncp0
Ne2pa e2b g2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2 enable nand, pmos on g2 (static, minimum)
Ne2pb e2b en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2 enable nand, pmos on en (static, minimum)
Ne2na e2b g2 e2k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2 enable nand, series nmos on g2 (static, minimum)
Ne2nb e2k en vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2 enable nand, series nmos on en (static, minimum)
Ne2ip e2 e2b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e2 = not e2b; minimum size
Ne2in e2 e2b vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e2 = not e2b, nmos half; minimum size
Ntn2n gn2 e2 iref vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2: pass vbn (DC only), size as Ntn0n
Ntn2p gn2 e2b iref vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2: pass vbn, pmos half (DC only), size as Ntn0p
Ncn2 gn2 e2b vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2 off: sink gates to vss; size as Ncn0
Ntp2n gp2 e2 vbp vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2: pass vbp; size as Ntp0n
Ntp2p gp2 e2b vbp vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2: pass vbp, pmos half; size as Ntp0p
Ncp2 gp2 e2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 2 off: source gates to vdd; size as Ncp0
Ne3pa e3b g3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3 enable nand, pmos on g3 (static, minimum)
Ne3pb e3b en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3 enable nand, pmos on en (static, minimum)
Ne3na e3b g3 e3k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3 enable nand, series nmos on g3 (static, minimum)
Ne3nb e3k en vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3 enable nand, series nmos on en (static, minimum)
Ne3ip e3 e3b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e3 = not e3b; minimum size
Ne3in e3 e3b vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e3 = not e3b, nmos half; minimum size
Ntn3n gn3 e3 iref vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3: pass vbn (DC only), size as Ntn0n
Ntn3p gn3 e3b iref vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3: pass vbn, pmos half (DC only), size as Ntn0p
Ncn3 gn3 e3b vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3 off: sink gates to vss; size as Ncn0
Ntp3n gp3 e3 vbp vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3: pass vbp; size as Ntp0n
Ntp3p gp3 e3b vbp vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3: pass vbp, pmos half; size as Ntp0p
Ncp3 gp3 e3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 3 off: source gates to vdd; size as Ncp0
Ne4pa e4b g4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4 enable nand, pmos on g4 (static, minimum)
Ne4pb e4b en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4 enable nand, pmos on en (static, minimum)
Ne4na e4b g4 e4k vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4 enable nand, series nmos on g4 (static, minimum)
Ne4nb e4k en vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4 enable nand, series nmos on en (static, minimum)
Ne4ip e4 e4b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e4 = not e4b; minimum size
Ne4in e4 e4b vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ e4 = not e4b, nmos half; minimum size
Ntn4n gn4 e4 iref vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4: pass vbn (DC only), size as Ntn0n
Ntn4p gn4 e4b iref vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4: pass vbn, pmos half (DC only), size as Ntn0p
Ncn4 gn4 e4b vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4 off: sink gates to vss; size as Ncn0
Ntp4n gp4 e4 vbp vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4: pass vbp; size as Ntp0n
Ntp4p gp4 e4b vbp vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4: pass vbp, pmos half; size as Ntp0p
Ncp4 gp4 e4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bit 4 off: source gates to vdd; size as Ncp0
* --- pump current sources (bit k = 2^k units)
Nsk0_0 sn gn0 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sink bit 0: 1 unit(s) x 2.5 uA
Nsk1_0 sn gn1 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sink bit 1: 2 unit(s) x 2.5 uA
Nsk1_1 sn gn1 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-1 sink, 2.5 uA
Nsk2_0 sn gn2 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sink bit 2: 4 unit(s) x 2.5 uA
Nsk2_1 sn gn2 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-2 sink, 2.5 uA
Nsk2_2 sn gn2 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-2 sink, 2.5 uA
Nsk2_3 sn gn2 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-2 sink, 2.5 uA
Nsk3_0 sn gn3 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sink bit 3: 8 unit(s) x 2.5 uA
Nsk3_1 sn gn3 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 sink, 2.5 uA
Nsk3_2 sn gn3 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 sink, 2.5 uA
Nsk3_3 sn gn3 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 sink, 2.5 uA
Nsk3_4 sn gn3 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 sink, 2.5 uA
Nsk3_5 sn gn3 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 sink, 2.5 uA
Nsk3_6 sn gn3 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 sink, 2.5 uA
Nsk3_7 sn gn3 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 sink, 2.5 uA
Nsk4_0 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ sink bit 4: 16 unit(s) x 2.5 uA
Nsk4_1 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_2 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_3 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_4 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_5 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_6 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_7 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_8 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_9 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_10 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_11 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_12 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_13 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_14 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nsk4_15 sn gn4 vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 sink, 2.5 uA
Nso0_0 sp gp0 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ source bit 0: 1 unit(s) x 2.5 uA
Nso1_0 sp gp1 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ source bit 1: 2 unit(s) x 2.5 uA
Nso1_1 sp gp1 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-1 source, 2.5 uA
Nso2_0 sp gp2 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ source bit 2: 4 unit(s) x 2.5 uA
Nso2_1 sp gp2 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-2 source, 2.5 uA
Nso2_2 sp gp2 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-2 source, 2.5 uA
Nso2_3 sp gp2 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-2 source, 2.5 uA
Nso3_0 sp gp3 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ source bit 3: 8 unit(s) x 2.5 uA
Nso3_1 sp gp3 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 source, 2.5 uA
Nso3_2 sp gp3 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 source, 2.5 uA
Nso3_3 sp gp3 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 source, 2.5 uA
Nso3_4 sp gp3 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 source, 2.5 uA
Nso3_5 sp gp3 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 source, 2.5 uA
Nso3_6 sp gp3 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 source, 2.5 uA
Nso3_7 sp gp3 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-3 source, 2.5 uA
Nso4_0 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ source bit 4: 16 unit(s) x 2.5 uA
Nso4_1 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_2 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_3 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_4 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_5 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_6 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_7 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_8 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_9 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_10 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_11 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_12 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_13 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_14 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
Nso4_15 sp gp4 vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the bit-4 source, 2.5 uA
* --- steering pairs: slvt minimum length, 16 units x nfin 4 (<= ~10 mV drop at 40 uA)
Nsu_0 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ up: source to out
Nsu_1 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_2 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_3 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_4 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_5 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_6 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_7 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_8 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_9 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_10 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_11 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_12 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_13 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_14 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsu_15 out upb sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the up steering (source to out)
Nsud_0 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ not up: source to dmy
Nsud_1 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_2 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_3 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_4 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_5 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_6 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_7 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_8 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_9 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_10 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_11 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_12 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_13 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_14 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsud_15 dmy up sp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-up steering (source to dmy)
Nsd_0 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ dn: sink from out
Nsd_1 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_2 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_3 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_4 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_5 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_6 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_7 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_8 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_9 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_10 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_11 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_12 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_13 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_14 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsd_15 out dn sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the dn steering (sink from out)
Nsdd_0 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ not dn: sink from dmy
Nsdd_1 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_2 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_3 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_4 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_5 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_6 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_7 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_8 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_9 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_10 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_11 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_12 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_13 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_14 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
Nsdd_15 dmy dnb sn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the not-dn steering (sink from dmy)
* --- replica leg: same units, steering units held on; x is servoed to out
Nrp_0 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ replica source, 16 units (40 uA)
Nrp_1 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_2 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_3 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_4 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_5 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_6 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_7 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_8 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_9 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_10 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_11 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_12 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_13 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_14 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrp_15 rsp vbp vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica source, 2.5 uA
Nrps_0 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ replica of an on up-steering unit
Nrps_1 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_2 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_3 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_4 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_5 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_6 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_7 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_8 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_9 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_10 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_11 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_12 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_13 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_14 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrps_15 x vss rsp vdd pmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica up-steering, held on
Nrns_0 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ replica of an on dn-steering unit
Nrns_1 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_2 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_3 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_4 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_5 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_6 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_7 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_8 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_9 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_10 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_11 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_12 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_13 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_14 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrns_15 x vdd rsn vss nmos_slvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica dn-steering, held on
Nrn_0 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ replica sink, 16 units (40 uA)
Nrn_1 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_2 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_3 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_4 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_5 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_6 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_7 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_8 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_9 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_10 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_11 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_12 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_13 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_14 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Nrn_15 rsn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the replica sink, 2.5 uA
Ccc vbp x {200f*cspread}  $ Miller compensation of the servo (OTA A -> replica pmos)
* --- OTA oa: servo, sets vbp so that x = out; output vbp rises when x > out
Noat_0 oatn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos-pair tail, 2 units
Noat_1 oatn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's nmos-pair tail
Noai1_0 oaa x oatn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos pair, 4 units a side (slvt: works down to ~0.3 V)
Noai1_1 oaa x oatn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's nmos pair, x side
Noai1_2 oaa x oatn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's nmos pair, x side
Noai1_3 oaa x oatn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's nmos pair, x side
Noai2_0 vbp out oatn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ OTA A nmos pair, out side: 4 units a side (slvt: works down to ~0.3 V)
Noai2_1 vbp out oatn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's nmos pair, out side
Noai2_2 vbp out oatn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's nmos pair, out side
Noai2_3 vbp out oatn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's nmos pair, out side
Noal1 oaa oaa vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos mirror load
Noal2 vbp oaa vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos mirror load, output side: 1:1 with Noal1
Noapt_0 oatp vbpb vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos-pair tail, 2 units
Noapt_1 oatp vbpb vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's pmos-pair tail
Noai3_0 oac x oatp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos pair, 4 units a side (works up to ~0.4 V)
Noai3_1 oac x oatp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's pmos pair, x side
Noai3_2 oac x oatp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's pmos pair, x side
Noai3_3 oac x oatp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's pmos pair, x side
Noai4_0 vbp out oatp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ OTA A pmos pair, out side: 4 units a side (works up to ~0.4 V)
Noai4_1 vbp out oatp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's pmos pair, out side
Noai4_2 vbp out oatp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's pmos pair, out side
Noai4_3 vbp out oatp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA A's pmos pair, out side
Noal3 oac oac vss vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos mirror load
Noal4 vbp oac vss vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos mirror load, output side: 1:1 with Noal3
* --- OTA ob: unity-gain buffer, holds dmy at out; output dmy rises when out > dmy
Nobt_0 obtn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos-pair tail, 4 units
Nobt_1 obtn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos-pair tail
Nobt_2 obtn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos-pair tail
Nobt_3 obtn iref vss vss nmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos-pair tail
Nobi1_0 oba out obtn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos pair, 4 units a side (slvt: works down to ~0.3 V)
Nobi1_1 oba out obtn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos pair, out side
Nobi1_2 oba out obtn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos pair, out side
Nobi1_3 oba out obtn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos pair, out side
Nobi2_0 dmy dmy obtn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ OTA B nmos pair, dmy side: 4 units a side (slvt: works down to ~0.3 V)
Nobi2_1 dmy dmy obtn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos pair, dmy side
Nobi2_2 dmy dmy obtn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos pair, dmy side
Nobi2_3 dmy dmy obtn vss nmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's nmos pair, dmy side
Nobl1 oba oba vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos mirror load
Nobl2 dmy oba vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos mirror load, output side: 1:1 with Nobl1
Nobpt_0 obtp vbpb vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos-pair tail, 4 units
Nobpt_1 obtp vbpb vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos-pair tail
Nobpt_2 obtp vbpb vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos-pair tail
Nobpt_3 obtp vbpb vdd vdd pmos_lvt l=160n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos-pair tail
Nobi3_0 obc out obtp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos pair, 4 units a side (works up to ~0.4 V)
Nobi3_1 obc out obtp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos pair, out side
Nobi3_2 obc out obtp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos pair, out side
Nobi3_3 obc out obtp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos pair, out side
Nobi4_0 dmy dmy obtp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ OTA B pmos pair, dmy side: 4 units a side (works up to ~0.4 V)
Nobi4_1 dmy dmy obtp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos pair, dmy side
Nobi4_2 dmy dmy obtp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos pair, dmy side
Nobi4_3 dmy dmy obtp vdd pmos_slvt l=40n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of OTA B's pmos pair, dmy side
Nobl3 obc obc vss vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos mirror load
Nobl4 dmy obc vss vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos mirror load, output side: 1:1 with Nobl3
Cdmy dmy vss {200f*cspread}  $ holds dmy through a steering edge
* wire load on every local net
Cw0 iref vss {cwire}
Cw1 vbpb vss {cwire}
Cw2 e0b vss {cwire}
Cw3 e0k vss {cwire}
Cw4 e0 vss {cwire}
Cw5 gn0 vss {cwire}
Cw6 gp0 vss {cwire}
Cw7 e1b vss {cwire}
Cw8 e1k vss {cwire}
Cw9 e1 vss {cwire}
Cw10 gn1 vss {cwire}
Cw11 gp1 vss {cwire}
Cw12 e2b vss {cwire}
Cw13 e2k vss {cwire}
Cw14 e2 vss {cwire}
Cw15 gn2 vss {cwire}
Cw16 gp2 vss {cwire}
Cw17 e3b vss {cwire}
Cw18 e3k vss {cwire}
Cw19 e3 vss {cwire}
Cw20 gn3 vss {cwire}
Cw21 gp3 vss {cwire}
Cw22 e4b vss {cwire}
Cw23 e4k vss {cwire}
Cw24 e4 vss {cwire}
Cw25 gn4 vss {cwire}
Cw26 gp4 vss {cwire}
Cw27 sn vss {cwire}
Cw28 sp vss {cwire}
Cw29 rsp vss {cwire}
Cw30 x vss {cwire}
Cw31 rsn vss {cwire}
Cw32 oatn vss {cwire}
Cw33 oaa vss {cwire}
Cw34 oatp vss {cwire}
Cw35 oac vss {cwire}
Cw36 obtn vss {cwire}
Cw37 oba vss {cwire}
Cw38 obtp vss {cwire}
Cw39 obc vss {cwire}
Cw40 vbp vss {cwire}
Cw41 dmy vss {cwire}
.ends cp
