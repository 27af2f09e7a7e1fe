# bias: vtok trips and force levels off in the first cut

**Run:** a scratch DC deck of the bias alone at tt_0p70v_25c through
benches/lib/rundeck.py (--cells bias): op at each fsel, DC sweep of vt 0.15-0.55 V.

**Failure 1:** vf read 0.2424 / 0.3394 / 0.4363 V for vlo / vmid / vhi (targets 0.25 /
0.35 / 0.45 V), 3 % low, and the vtok trips moved with them.

**Cause 1:** the ladder's enable header (32 fins) dropped 26 mV at 120 uA, not the 5 mV
taken off the top resistor.

**Fix 1:** header of 128 fins (~7 mV) and the top resistor 1780 ohm: vf 0.2499 / 0.3498 /
0.4498 V; Iref 4.99 uA into the pump's diode.

**Failure 2:** the low trip sat at 0.191 V, and vtok never fell above the high trip (still
high at vt = 0.55 V).

**Cause 2:** each comparator's output swings only between a rail and its own tail node
(the pmos pair's output 0 to ~0.45 V, the nmos pair's ~0.35 V to vdd); the plain
inverters after them, with thresholds near vdd/2, sat at one end of that swing (the high
one never saw a low).

**Fix 2:** skewed inverters with their thresholds at the middle of each swing (weak rvt
l = 40n against strong slvt): trips 0.223 V and 0.477 V (2 mV sweep step).
