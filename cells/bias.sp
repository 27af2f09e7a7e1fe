* bias: ring bias, pump reference, force voltages and vt window flag for Elaqon.
*
* vt      in   fine control from the loop filter (0.20-0.50 V window, vmid 0.35 V)
* en      in   block enable; low powers the whole bias down (ring stops, iref off)
* fsel0/1 in   vf select: 00 vlo 0.25 V, 01 vmid 0.35 V, 10 (and 11) vhi 0.45 V
* vf      out  force voltage for the loop filter, straight from the ladder (~1.2 kohm)
* iref    out  sources Iref = Vx/Rb = 5 uA into the pump's diode
* vbn/vbp out  gates of the ring's starving devices (48:1 mirrors of the 5-fin diodes)
* vtok    out  high while 0.22 V < vt < 0.48 V
*
* Currents at tt (vt = vmid): ladder 120 uA, coarse 35 uA, fine branches 2 x ~4 uA each
* mirrored (the two cancel at vmid and move the sum by about -25 % / +25 % at the window ends), vbn/vbp diodes 35 uA each, iref 5 uA (+5 uA its master), OTA and comparators
* ~2 uA each.  All levels are ratios of vdd from one ladder, so vf, the vtok trips and Vx
* move together (the loop gain uses Vx/(vhi - vlo), which the ladder holds).
*
* Ring current I = Ic + In(vt) - Ip(vt).  Ic = 7 x Vx/Rb is resistor-defined: it moves as
* 1/rspread (and with vdd, since Vx is a ratio of vdd); the ring's swing moves with vdd
* too, so f ~ I/(C vdd) keeps no first-order supply term.  Ic reaches the ring through a
* 50 k x 2 pF filter (1.6 MHz at tt, 2.5 MHz at rspread = cspread = 0.8), so the
* reference's and the OTA's noise stays below BW/5.  The fine path from vt is not filtered
* (it is inside the loop) and has a low gain: two complementary source-degenerated devices,
* nmos pulling the sum up with vt, pmos pulling it down with falling vt, so that the gain
* holds over the whole window where a single device would cut off at one end.
*
* en rising fires a one-shot (~25-45 ns) that shorts the coarse filter's resistor and runs
* a boost OTA, so that the ring's current is within ~1 % of its value tens of ns after en
* (N3; benches/blocks/bias_startup.sp). en low holds every node at a rail (no node lies
* between two off devices; doc/notes/bias-power-down-weak-nodes.md) and draws only leakage.
.subckt bias vt en fsel0 fsel1 vf iref vbn vbp vtok vdd vss

* ---- enable ----------------------------------------------------------------------------
Nei1 enb en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ small logic inverter
Nei2 enb en vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ small logic inverter, nmos half
Cenb enb vss {cwire}

* ---- one ladder: vx (= vlo), force levels and vtok trips, ratios of vdd ----------------
* 5833 ohm in all -> 120 uA at 0.7 V; Thevenin ~1.2-1.4 kohm at the force taps, which with
* the mux sets vf's settling into the filter (8.3 pF): ~13 ns time constant.
Nlh lt enb vdd vdd pmos_lvt l=20n nfin=128 delvtrand={mc*agauss(0,vt_sigma,1)}   $ header, ~55 ohm: ~7 mV at 120 uA (taken off the top segment)
Rl1 lt  t48 {1780*rspread}
Rl2 t48 t45 {250*rspread}
Rl3 t45 t35 {833*rspread}
Rl4 t35 t25 {833*rspread}
Rl5 t25 t22 {250*rspread}
Rl6 t22 vss {1833*rspread}
Clt lt vss {cwire}
Ct48 t48 vss {cwire}
Ct45 t45 vss {cwire}
Ct35 t35 vss {cwire}
Ct25 t25 vss {cwire}
Ct22 t22 vss {cwire}

* ---- vf mux: two levels of transmission gates (slvt, wide: mid-rail at 0.665 V) -------
Nsi1 s0b fsel0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ select inverters
Nsi2 s0b fsel0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ select inverter s0b, nmos half: small, as Nei2
Nsi3 s1b fsel1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ select inverter s1b: small, as Nei1
Nsi4 s1b fsel1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ select inverter s1b, nmos half: small, as Nei2
Cs0b s0b vss {cwire}
Cs1b s1b vss {cwire}
* level 1: fsel0 picks vmid over vlo (48 fins a side: ~150 ohm at mid-rail)
Nm1n t25 s0b ma vss nmos_slvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vlo (t25) to ma while fsel0 low; 48 fins: ~150 ohm at mid-rail
Nm1p t25 fsel0 ma vdd pmos_slvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vlo TG, pmos half; 48 fins: ~150 ohm at mid-rail
Nm2n t35 fsel0 ma vss nmos_slvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vmid (t35) to ma while fsel0 high; 48 fins: ~150 ohm at mid-rail
Nm2p t35 s0b ma vdd pmos_slvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vmid TG, pmos half; 48 fins: ~150 ohm at mid-rail
Cma ma vss {cwire}
* level 2: fsel1 picks vhi over level 1
Nm3n ma s1b vf vss nmos_slvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ma to vf while fsel1 low; 48 fins as level 1: ~150 ohm at mid-rail
Nm3p ma fsel1 vf vdd pmos_slvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ ma TG, pmos half; 48 fins as level 1
Nm4n t45 fsel1 vf vss nmos_slvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vhi (t45) to vf while fsel1 high; 48 fins as level 1: ~150 ohm at mid-rail
Nm4p t45 s1b vf vdd pmos_slvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vhi TG, pmos half; 48 fins as level 1
Cvf vf vss {cwire}

* ---- tail bias for the OTA and comparators: (vdd - Vsg)/Rt, ~2 uA ----------------------
Ntb1 pb pb vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ diode, long for a quiet tail
Ntb2 pb en rt vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}    $ enable
Rtb rt vss {200k*rspread}
Ntb3 pb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: tails off
Cpb pb vss {cwire}
Crt rt vss {cwire}

* ---- Vx/Rb reference: OTA forces x = vlo tap across Rb, pmos pass ----------------------
* pmos input pair: its common mode (0.25 V) leaves the tail >= 0.15 V of headroom at 0.665 V.
* lvt pair and rvt pass (2 fins): the pass's gate ao then sits 0.16-0.33 V, inside the
* OTA's output range at every corner (x within -1.4..+2.4 % of Vx). With an slvt pair and an
* lvt pass of 4 fins ao had to rise above the pair's tail at the hot corners: x was +14 %
* (ss_0p665v_125c) and +33 % (ff_0p735v_125c) off Vx (doc/notes/bias-iref-hot-corners.md).
Nat ta pb vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}      $ tail, ~2 uA: 1:1 with Ntb1
Na1 ad x ta vdd pmos_lvt l=40n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}       $ + input (feedback): lvt, so the tail sits high enough for ao
Na2 ao t25 ta vdd pmos_lvt l=40n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}     $ - input (Vx), as Na1
Na3 ad ad as vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}      $ mirror load
Na4 ao ad as vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ mirror load, output side: 1:1 with Na3
Cao ao vss {0.5p*cspread}   $ dominant pole: ~60 MHz loop crossover, x pole ~0.5 GHz (boost pair's gates)
Nb1 x ao vdd vdd pmos_rvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}       $ pass, 5 uA: rvt 2 fins puts ao mid-range of the OTA (see above)
Rb x vss {50k*rspread}     $ Iref = Vx/Rb = 0.25 V / 50 k
Nb2 iref ao vdd vdd pmos_rvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}    $ iref copy 1:1 with Nb1
Nbo ao en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}     $ off: gate to vdd
* power-down: the mirror's sources open (Nas) and held at vdd (Nap). With the mirror on
* vss, en low left a path vdd - Nbo - ao - Na2 - ta - Na1 - ad - Na3 (both inputs sit at 0 V
* then): 19 uA at ss_0p665v_m40c, ao fought down to 0.51 V (doc/notes/bias-power-down-weak-nodes.md)
Nas as en vss vss nmos_lvt l=20n nfin=8 delvtrand={mc*agauss(0,vt_sigma,1)}  $ mirror's enable: 8 fins, a ~1 mV drop at 2 uA, common to both sides
Nap as en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: mirror's sources to vdd, so that no node of the OTA floats (minimum)
Cas as vss {cwire}
Cta ta vss {cwire}
Cad ad vss {cwire}
Cwao ao vss {cwire}   $ wire load of ao (Cao is the designed pole)
Cx x vss {cwire}
Ciref iref vss {cwire}

* ---- coarse current: 7 x Iref through a 1.6 MHz filter --------------------------------
* (Rcf is shorted by the fast start below for the first ~25-45 ns after en)
Rcf ao cg {50k*rspread}
Ccf cg vdd {2p*cspread}    $ to vdd: the pmos gate rides on its source
Ncf cg en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}     $ off: gate to vdd
Nc1 vbn cg vdd vdd pmos_rvt l=80n nfin=14 delvtrand={mc*agauss(0,vt_sigma,1)}    $ 7 x Nb1 (14 fins, rvt as Nb1): 35 uA

* ---- fast start (N3): for ~25-45 ns after en rises (the one-shot's Rd Cd, x rspread x cspread)
* Rcf is shorted and a boost OTA, a 30-fold copy of the reference OTA, works in parallel
* with it, so that ao and cg (Ccf through the short) slew from vdd to their level at ~60 uA
* instead of the OTA's 2 uA: the coarse current is within ~1 % of its value 15-40 ns
* after en, where it took ~0.5 us (benches/blocks/bias_startup.sp). Then the filter is
* RC again: its corner (R11) is that of Rcf and Ccf, the open short's channel lying across
* Rcf. The one-shot's driver is weak (rvt, l 80n): the boost fades over a few ns, so that
* its turn-off does not kick ao (a fast edge left 3 mV on cg at ff_0p735v_125c).
* One-shot: fstb = nand(en, edh), edh = enb delayed by Rd Cd; fst = not fstb.
Rd enb edh {180k*rspread}      $ one-shot: edh falls through the nand's threshold ~27 ns after en (tt)
Cd edh vss {0.2p*cspread}      $ one-shot timing capacitor
Nfs1 fstb en fstk vss nmos_rvt l=80n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ nand, series nmos on en: weak (rvt, l 80n), slow edges for a smooth hand-over
Nfs2 fstk edh vss vss nmos_rvt l=80n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nand, series nmos on edh: weak, as Nfs1
Nfs3 fstb en vdd vdd pmos_rvt l=80n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ nand pmos on en: weak, as Nfs1
Nfs4 fstb edh vdd vdd pmos_rvt l=80n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nand pmos on edh: weak, as Nfs1; the boost fades as fstb rises
Nfs5 fst fstb vdd vdd pmos_rvt l=80n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ fst = not fstb: weak, slow edge into the short's and the boost's nmos gates
Nfs6 fst fstb vss vss nmos_rvt l=80n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ fst inverter, nmos half: weak, as Nfs5
Cedh edh vss {cwire}
Cfstk fstk vss {cwire}
Cfstb fstb vss {cwire}
Cfst fst vss {cwire}
* short across Rcf while fst is high
Nss1 ao fst cg vss nmos_lvt l=20n nfin=16 delvtrand={mc*agauss(0,vt_sigma,1)}    $ short, nmos half: 16 fins, ~1 kohm with Ccf ~2 ns, small beside the slew
Nss2 ao fstb cg vdd pmos_lvt l=20n nfin=16 delvtrand={mc*agauss(0,vt_sigma,1)}   $ short, pmos half, as Nss1
* boost OTA: tail 60 x Nat's current density share (pb mirror, 120 fins ~ 60 x 2 uA at tt),
* pair and mirror 12 and 30 times the reference OTA's; its Vx input is switched to vdd while
* off, so that no path from ao through the pair leaks into the reference (x moves < 0.15 %)
Nbs1 bm pb vdd vdd pmos_lvt l=80n nfin=120 delvtrand={mc*agauss(0,vt_sigma,1)}  $ boost tail: 60 x Nat (120 uA at tt), slews ao + Ccf 0.46 V in ~10 ns
Nbs2 tb fstb bm vdd pmos_lvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}     $ boost switch: 48 fins, a small drop at 120 uA
Nbs3 bd x tb vdd pmos_lvt l=40n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}   $ boost pair, feedback side: lvt l 40n as Na1, 12 x its fins
Nbs4 ao bg tb vdd pmos_lvt l=40n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)} $ boost pair, Vx side, as Nbs3
Nbs5 bd bd vss vss nmos_rvt l=80n nfin=60 delvtrand={mc*agauss(0,vt_sigma,1)}  $ boost mirror diode: 60 fins for 60 uA; rvt, so that Nbs6 leaks little into ao while off
Nbs6 ao bd vss vss nmos_rvt l=80n nfin=60 delvtrand={mc*agauss(0,vt_sigma,1)}  $ boost mirror output, 1:1 with Nbs5
Nbs7 bd fstb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: boost mirror gates to vss (static, minimum)
Nbg1 t25 fst bg vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ Vx to the boost pair's gate (static while on, minimum)
Nbg2 t25 fstb bg vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ Vx TG, pmos half (minimum)
Nbg3 bg fst vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: boost pair gate to vdd, the pair then off whatever ao (minimum)
Nbs8 bm en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: boost tail node to vdd (it lay between two off devices; minimum)
Nbs9 tb fstb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ boost off: its pair's sources to vss, the pair then off and tb defined (minimum)
Cbm bm vss {cwire}
Ctb tb vss {cwire}
Cbd bd vss {cwire}
Cbg bg vss {cwire}

* ---- fine transconductor on vt --------------------------------------------------------
* nmos half: In = (vt - Vgs)/Rfn, mirrored 1:1 into vbn (rises with vt).  22 k: the ring's
* frequency goes as about I^0.3-0.5 (lightly starved), least at ss_0p665v_125c, so the
* sum must move ~+-25 % for Kv (vhi - vlo) >= 8 % of f there (R2); 30 k gave 6 %.
Nfn1 fp vt fs vss nmos_slvt l=40n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}     $ long: flicker
Rfn fs fe {22k*rspread}
Nfn2 fe en vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}     $ enable
Nfn3 fp fp vdd vdd pmos_lvt l=80n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}     $ diode
Nfn4 vbn fp vdd vdd pmos_lvt l=80n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}    $ copy into vbn
* pmos half: Ip = (vdd - vt - Vsg)/Rfp, mirrored 1:1 out of vbn (falls as vt rises)
Nfp2 fq enb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}    $ enable
Rfp fq fr {22k*rspread}
Nfp1 fm vt fr vdd pmos_slvt l=40n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}     $ long: flicker
Nfp3 fm fm vss vss nmos_lvt l=80n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}     $ diode
Nfp4 vbn fm vss vss nmos_lvt l=80n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}    $ copy out of vbn
* power-down: every node of the two branches held at a rail, none between two off devices
Nfn5 fp en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: diode node to vdd (minimum; its leakage < 0.1 % of In)
Nfn6 fe en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: fe and fs to vdd, so Nfn1 is off with no drop (minimum)
Nfp5 fm enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: diode node to vss (minimum)
Nfp6 fq enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: fq and fr to vss, so Nfp1 is off with no drop (minimum)
Cfp fp vss {cwire}
Cfs fs vss {cwire}
Cfe fe vss {cwire}
Cfq fq vss {cwire}
Cfr fr vss {cwire}
Cfm fm vss {cwire}

* ---- vbn / vbp: diodes matched to the ring's starving devices (slvt, l = 40n) ----------
* ring devices are 240 fins: 48:1 from these 5-fin diodes
Nd1 vbn vbn vss vss nmos_slvt l=40n nfin=5 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vbn diode, 35 uA: slvt l 40n as the ring's nmos, 240/5 fins = 48:1
Nd2 vbp vbn vss vss nmos_slvt l=40n nfin=5 delvtrand={mc*agauss(0,vt_sigma,1)}   $ same current into the pmos diode
Nd3 vbp vbp vdd vdd pmos_slvt l=40n nfin=5 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vbp diode, 35 uA from Nd2: slvt l 40n as the ring's pmos, 48:1
Nd4 vbn enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}    $ off: vbn to vss
Nd5 vbp en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}     $ off: vbp to vdd
Cvbn vbn vss {cwire}
Cvbp vbp vss {cwire}
Ccg cg vss {cwire}

* ---- vtok: two comparators on the ladder trips, 16-unit inputs (R13) ------------------
* low trip (0.22 V): pmos pair, output a high while vt > t22
Nlt tl pb vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ low-trip comparator tail, ~2 uA: 1:1 with Ntb1
Nla00 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ vt side, 16 units
Nla01 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla02 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla03 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla04 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla05 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla06 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla07 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla08 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla09 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla10 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla11 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla12 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla13 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla14 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nla15 la vt tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip vt side (16 units, R13)
Nlb00 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ trip side, 16 units
Nlb01 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb02 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb03 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb04 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb05 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb06 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb07 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb08 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb09 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb10 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb11 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb12 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb13 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb14 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlb15 lb t22 tl vdd pmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the low-trip t22 side (16 units, R13)
Nlm1 lb lb vss vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ mirror load
Nlm2 la lb vss vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ mirror load, output side: 1:1 with Nlm1
* la falls when vt > t22 (vt side conducts less); inverter gives lok high
Nli1 lok la vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ weak: la swings only 0 to ~0.45 V (its tail), so the
Nli2 lok la vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}   $ strong: threshold sits low, mid-swing
* power-down: tail, outputs and mirror to vss, the pair then off (minimum devices)
Nlz1 tl enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: low-trip tail to vss (minimum)
Nlz2 la enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: low-trip output to vss (minimum)
Nlz3 lb enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: low-trip mirror diode to vss (minimum)
Ctl tl vss {cwire}
Cla la vss {cwire}
Clb lb vss {cwire}
Clok lok vss {cwire}
* high trip (0.48 V): nmos pair, output high while vt < t48
Nhm pbn pb vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ tail current turned round
Nhd pbn pbn vss vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ nmos diode for the turned-round ~2 uA; Nht copies it 1:1
Nht th pbn vss vss nmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ high-trip comparator tail, ~2 uA: 1:1 with Nhd
Nha00 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ vt side, 16 units
Nha01 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha02 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha03 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha04 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha05 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha06 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha07 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha08 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha09 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha10 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha11 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha12 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha13 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha14 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nha15 ha vt th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip vt side (16 units, R13)
Nhb00 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ trip side, 16 units
Nhb01 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb02 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb03 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb04 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb05 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb06 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb07 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb08 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb09 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb10 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb11 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb12 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb13 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb14 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhb15 hb t48 th vss nmos_slvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit of the high-trip t48 side (16 units, R13)
Nhm1 hb hb vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ mirror load
Nhm2 ha hb vdd vdd pmos_lvt l=80n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ mirror load, output side: 1:1 with Nhm1
* ha rises when vt < t48 (vt side conducts less): hok = ha through two inverters
Nhi1 hx ha vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}   $ strong: ha swings only ~0.35 V (its tail) to vdd,
Nhi2 hx ha vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}   $ weak: so the threshold sits high, mid-swing
* power-down: tail, outputs and mirror to vdd, the turned-round tail to vss (minimum devices)
Nhz1 th en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: high-trip tail to vdd (minimum)
Nhz2 ha en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: high-trip output to vdd (minimum)
Nhz3 hb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: high-trip mirror diode to vdd (minimum)
Nhz4 pbn enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ off: turned-round tail diode to vss (minimum)
Cpbn pbn vss {cwire}
Cth th vss {cwire}
Cha ha vss {cwire}
Chb hb vss {cwire}
Chx hx vss {cwire}
* vtok = lok and not hx: NOR(lokb, hx)
Nvi1 lokb lok vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ lokb = not lok; minimum size
Nvi2 lokb lok vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ lokb = not lok, nmos half; minimum size
Nvn1 vo1 lokb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NOR(lokb, hx), series pmos on lokb: 2 fins in series against 1-fin pull-downs, a mid-rail trip; vtok is a static flag
Nvn2 vtok hx vo1 vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NOR(lokb, hx), series pmos on hx: as Nvn1 (series pair)
Nvn3 vtok lokb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NOR pull-down on lokb; minimum size
Nvn4 vtok hx vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ NOR pull-down on hx; minimum size
Clokb lokb vss {cwire}
Cvo1 vo1 vss {cwire}
Cvtok vtok vss {cwire}
.ends bias
