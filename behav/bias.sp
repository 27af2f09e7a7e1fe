* bias, behavioural: passes vt to the ring as vbn (vbp its mirror image), sources 5 uA
* into iref, selects vf and flags vtok for 0.22 V < vt < 0.48 V.
.subckt bias vt en fsel0 fsel1 vf iref vbn vbp vtok vdd vss
Bn vbn vss V={v(vt)}
Bp vbp vss V={vdd-v(vt)}
Iref vdd iref 5u
Bf vf0 vss V={0.25+0.10*bl(v(fsel0))+0.20*bl(v(fsel1))}
Rf vf0 vf 1k
Bok vtok vss V={vdd*bl(vdd/2+20*(v(vt)-0.22))*bl(vdd/2+20*(0.48-v(vt)))}
.ends bias
