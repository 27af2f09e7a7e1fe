* refbuf, behavioural: squares the reference; out follows in through a comparator and an
* 8 ps RC.
.subckt refbuf in out vdd vss
Bo o1 vss V={vdd*bl(v(in))}
Ro o1 out 8k
Co out vss 1f
.ends refbuf
