* cp, behavioural: Icp = gain x 0.5 uA (g5..g0 binary, 0..63: the cell's LSB, cells/cp.sp),
* up sources and dn sinks it; en low leaves out open; iref is loaded by a 100 kohm stand-in
* for the pump's diode.
.subckt cp up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out vdd vss
Rir iref vss 100k
Bcp vss out I={0.5u*(bl(v(g0))+2*bl(v(g1))+4*bl(v(g2))+8*bl(v(g3))+16*bl(v(g4))+32*bl(v(g5)))
+ *bl(v(en))*(bl(v(up))*bl(vdd-0.05-v(out)+vdd/2) - bl(v(dn))*bl(v(out)-0.05+vdd/2))}
.ends cp
