* lf: Elaqon loop filter with hold and force T-switches (R1, R5, R6) and an R1 bypass (N4)
*
* cp    pump output node
* vt    filtered control: R1 12.6 kohm + C1 8 pF in series, and C2 270 fF, to vss
* hold  high opens the pump path; the filter is then one held node
* force high ties vt to vf, and closes the bypass across R1 so that C1 follows at once
*
* Both paths are T-switches: two series transmission gates with a midpoint. While a path
* is off its midpoint is driven by a unity-gain copy of vt (the follower below), so the
* gate from vt to the midpoint has almost no voltage across it and its gates sit ~0.35 V
* beyond cut-off on both devices (R6). What the held node still loses is mostly gate
* tunnelling of the off devices on vt and vc1 (in proportion to their fins; it grows with
* vt): 0.32-0.68 nA at vt 0.5 V over the five corners, droop <= 1.03 mV in 10 us, with the
* cp node held by its keeper (benches/blocks/lf.sp at 4b2a99f; 0.32-0.80 nA and 1.2 mV
* with cp on a 0 V source before the keeper; 0.19-0.62 nA and 0.75 mV before the bypass and
* the wider force path). With the hold midpoint left undriven it was 33 nA at
* ff_0p735v_125c (48 mV) with cp on a 0 V source and no keeper; with the keeper holding
* cp at fo, the off cp-side gate keeps the undriven midpoint near vt (1.08 against 1.03 mV
* in 10 us at ff_0p735v_125c, cp pulled through 1 Gohm:
* doc/notes/lf-cp-node-floating-while-held.md).
* The vt-side gates are rvt, the lowest-leaking flavour whose on-resistance fits at
* 0.665 V (sram needs > 500 fins a device for the same resistance at -40 C). Pump path
* 0.24-0.69 kohm, force path 0.29-0.97 kohm over vt 0.2-0.5 V and the corners.
*
* Force (N4): without the bypass C1 charged through R1 + force path + the bias's ladder
* and mux, 84-195 ns; with it, through the source and switches alone: 10-29 ns to 63 %,
* vt within 1 mV of vf after 56-142 ns (benches/blocks/lf.sp with the bias cell as vf's
* source). The open bypass lies across R1 (its channel leakage lowers R1 by < 0.1 %); its
* gate tunnelling is counted in the held-node figure above.
.subckt lf cp vt hold force vf vdd vss

* ---- filter: ideal R and C (the kit has none), spread by rspread / cspread
R1  vt  vc1 {12.6k*rspread}       $ zero of the third-order loop; 12.6 k sized with the loop at 1.0 uA a code, kept with the 6-bit code of 0.5 uA and G0 doubled: the same currents (doc/notes/loop-sizing.md, doc/notes/cp-six-bit-gain.md)
C1  vc1 vss {8p*cspread}          $ integrating capacitor, the held charge in standby
C2  vt  vss {270f*cspread}        $ ripple capacitor, ~C1/30

* ---- control inverters: complements of hold and force
Nih  holdb  hold  vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ drives 2x(96+32+2) switch gates, edge not critical
Nph  holdb  hold  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ same, pmos half
Nif  forceb force vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ drives the force-path and bypass gates, edge not critical
Npf  forceb force vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ same, pmos half

* ---- pump path, on while hold is low: cp -- mp -- vt
* cp side: slvt, 32 fins each: <= 0.34 kohm over vt 0.2-0.5 V at the ss corners
Nsp1 cp holdb mp vss nmos_slvt l=20n nfin=32 delvtrand={mc*agauss(0,vt_sigma,1)}  $ cp-side gate, its leakage lands on the driven midpoint
Nsp2 cp hold mp vdd pmos_slvt l=20n nfin=32 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half, conducts near the top of the window
* vt side: rvt, 96 fins each: <= 0.47 kohm at ss_0p665v_m40c mid-window, total <= 1 kohm
Nsp3 mp holdb vt vss nmos_rvt l=20n nfin=96 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vt-side gate, sees ~0 V when off
Nsp4 mp hold vt vdd pmos_rvt l=20n nfin=96 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
* midpoint driver, on while hold is high (its resistance only settles mp)
Nsp5 fo hold mp vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ small: drives ~15 fF of switch drains
Nsp6 fo holdb mp vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
* cp-node keeper, on while hold is high: the pump's output is high-impedance while held (its
* en is low), and left floating it sat at 0.13 V at tt; the pump's dmy buffer and replica
* servo follow that node, so at the release it took ~1.2 fC from vt and the pump's first
* pulses ran ~38 % strong (doc/notes/lf-cp-node-floating-while-held.md). Held at fo, the
* node and the pump's servos stay at vt through the hold.
Nsp7 fo hold cp vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ small: charges ~6 fF of pump output within ~0.1 ns, carries only the off pump's leakage
Nsp8 fo holdb cp vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half, conducts near the top of the window

* ---- force path, on while force is high: vf -- mf -- vt
* With the bypass closed the path's resistance sits in series with C1 (force time constant):
* sized beside the ladder's ~1.3 kohm, the floor of that time constant
Nsf1 vf force mf vss nmos_lvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vf side, ~0.3 kohm worst; its leakage lands on the driven midpoint
Nsf2 vf forceb mf vdd pmos_lvt l=20n nfin=48 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
Nsf3 mf force vt vss nmos_rvt l=20n nfin=64 delvtrand={mc*agauss(0,vt_sigma,1)}  $ vt side, ~0.7 kohm worst; 64 fins: ~0.1 nA of gate leakage more than 32
Nsf4 mf forceb vt vdd pmos_rvt l=20n nfin=64 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half
Nsf5 fo forceb mf vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ midpoint driver, on while force is low
Nsf6 fo force mf vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ pmos half

* ---- R1 bypass, closed while force is high: C1 charges through the force path alone (N4)
* lvt: its channel leakage only lies across R1 (both ends at the held voltage in standby);
* 32 fins (~0.3 kohm worst): 96 fins saved 2.5 ns of the force time constant for ~0.2 nA
* more gate leakage on the held node, 16 fins cost ~1.5 ns
Nbyn vt force vc1 vss nmos_lvt l=20n nfin=32 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bypass, nmos half: conducts at the low end of the window
Nbyp vt forceb vc1 vdd pmos_lvt l=20n nfin=32 delvtrand={mc*agauss(0,vt_sigma,1)}  $ bypass, pmos half: conducts at the high end

* ---- unity-gain follower of vt (5-transistor OTA, output tied to its inverting input)
* nmos slvt input pair: the tail keeps > 10 mV at vt 0.2 V and ss_0p665v_m40c. Error
* within 22 mV over vt 0.2-0.5 V at every corner, while it also sinks the force gate's
* leakage from vf at the rail; 4.6-8.4 uW for the cell. Always on (there is no enable pin).
* Its offset only sets the few mV across an off gate that is already far past cut-off.
Rb  vdd nb {70k*rspread}                                                           $ ~4 uA reference from the supply
Nb  nb   nb  vss vss nmos_rvt  l=60n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ reference diode, long l for output resistance
Nt  tail nb  vss vss nmos_rvt  l=60n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ tail, ~4 uA, mirrors Nb
Na1 x1   vt  tail vss nmos_slvt l=60n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ + input: low threshold for vt down to 0.2 V; gate leak ~fA
Na2 fo   fo  tail vss nmos_slvt l=60n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}  $ - input tied to the output
Nl1 x1   x1  vdd vdd pmos_lvt  l=60n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ mirror diode, lvt so vt up to 0.5 V keeps headroom
Nl2 fo   x1  vdd vdd pmos_lvt  l=60n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}   $ mirror output
Cf  fo  vss {50f*cspread}                                                          $ dominant pole at the output: unity-gain stable

* ---- wire load of every local net
Cw1 vt    vss {cwire}
Cw2 vc1   vss {cwire}
Cw3 mp    vss {cwire}
Cw4 mf    vss {cwire}
Cw5 fo    vss {cwire}
Cw6 holdb vss {cwire}
Cw7 forceb vss {cwire}
Cw8 nb    vss {cwire}
Cw9 tail  vss {cwire}
Cw10 x1   vss {cwire}
.ends lf
