* outbuf, behavioural: out = ck sliced at vdd/2, passed while en is high.
.subckt outbuf ck en out vdd vss
Bo o1 vss V={vdd*bl(v(ck))*bl(v(en))}
Ro o1 out 500
.ends outbuf
