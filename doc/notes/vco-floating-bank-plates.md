# vco: open bank bits' plates left floating made the frequency drift after each start

**Run:** benches/osc.py at ss_0p665v_125c: at the 7 GHz band (2), the gains run gave
f(vt 0.37) below f(vt 0.35) and a negative gain on vbn. A check deck (band 2, vbn and vbp
held, 7 ns) showed the frequency falling after the start: 7.42, 7.18, 7.14, 7.12 ... 7.109
GHz over successive 5-cycle windows, still creeping after 6 ns.

**Cause:** the bottom plate of an open bit (switch off) floated. The off switch's leakage
drew it down until it swung below vss on each low half-cycle; the switch then conducted
backwards and clamped it, loading the ring node more as the plate settled. The settling
runs at the leakage's pace (ns at 125 C, far slower when cold), so each start (and each
band measurement made in time order) saw a moving frequency: the early segments of a band
run read high, which bent the measured tuning curves and gains.

**Fix:** every bank plate is held near vdd through 200 kohm (x rspread): an open bit's
plate swings about vdd +- vdd/2 and its switch never turns on; the 200 k loads the node by
well under 1 % at 7 GHz, and a closed bit draws 3.5 uA through it. Same check deck: 7.118
GHz in the first window (the start itself), then 7.1309 GHz to four digits from 1 ns on.
