* bias, behavioural: passes vt to the ring as vfn (vfp its mirror image), holds the coarse
* gates vbn and vbp at fixed levels (the behavioural ring reads vfn only), sources 5 uA
* into iref, selects vf and flags vtok for 0.22 V < vt < 0.48 V; ring_en and cal (the coarse
* filters' short, which the fixed levels do not need) are not used.
.subckt bias vt en ring_en cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd vss
Bn vfn vss V={v(vt)}
Bp vfp vss V={vdd-v(vt)}
Bcn vbn vss V={0.32}
Bcp vbp vss V={vdd-0.32}
Iref vdd iref 5u
Bf vf0 vss V={0.25+0.10*bl(v(fsel0))+0.20*bl(v(fsel1))}
Rf vf0 vf 1k
Bok vtok vss V={vdd*bl(vdd/2+20*(v(vt)-0.22))*bl(vdd/2+20*(0.48-v(vt)))}
.ends bias
