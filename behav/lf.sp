* lf, behavioural: R1 14 kohm + C1 8 pF and C2 270 fF on vt; the pump path is open while
* hold is high, the force path ties vt to vf while force is high. Ideal switches.
.subckt lf cp vt hold force vf vdd vss
Bnh nh vss V={vdd-v(hold)}
S1 cp vt nh vss bhv_sw
S2 vf vt force vss bhv_sw
R1 vt n1 {14k*rspread}
C1 n1 vss {8p*cspread}
C2 vt vss {270f*cspread}
.ends lf
