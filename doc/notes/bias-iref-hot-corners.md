# bias: Iref = Vx/Rb 14 % and 33 % high at the hot corners

**Run.** Scratch DC decks of the bias cell alone at the five corners (en high, fsel 01,
vt 0.35 V, the pump's iref diode as load) through `benches/lib/rundeck.py`: the OTA's
feedback node x against the ladder's Vx tap (t25), the pass device's current, and the
OTA's node voltages. Found while sizing the fast start (bias-fast-start.md).

**Failure.** x, and so Iref = x/Rb and the 7-fold coarse current, missed Vx by +2.2 %
(tt_0p70v_25c), +13.8 % (ss_0p665v_125c), -0.3 % (ss_0p665v_m40c), +32.9 %
(ff_0p735v_125c) and +0.9 % (ff_0p735v_m40c). The pump's LSB is Iref/5 and the loop gain
that the trim sets rests on Vx/Rb (architecture, "Bandwidth rests on ratios"), so the
hot corners ran with a reference the design equations do not know. benches/blocks/cp.sp
feeds the pump an ideal 5 uA and could not see it.

**Cause.** The OTA (pmos slvt pair at Vx = 0.25 V common mode, nmos mirror, 2 uA) can
drive its output ao no higher than its tail node, Vx plus the pair's source-gate voltage.
The pass device (lvt, 4 fins, 5 uA) needs ao at vdd minus its own source-gate voltage. At
125 C both thresholds are low: ao had to sit 14 mV (ff_0p735v_125c) to 34 mV
(ss_0p665v_125c) under the tail, the output-side pair device was in triode, and the loop's
gain collapsed.

**Fix.** Lower the pass's gate and raise the OTA's ceiling: pass, iref copy and coarse
device rvt with 2, 2 and 14 fins (same 1 : 1 : 7 ratio, l 80n), input pair lvt. Variants
tried on the way (the same scratch decks): an rvt pass of 4 fins left +16.8 % at
ff_0p735v_125c; rvt of 1 fin pushed ao under the mirror's range at the slow corners
(-4.9 % to -20.9 %).

**Check.** New: `python3 benches/lib/rundeck.py benches/blocks/bias_levels.sp --corner C
--cells bias` (bench at fff4e04, cell at 5941a63: with the fast start and the power-down
holds of bias-power-down-weak-nodes.md; en high, fsel 01, vt at vmid, the pump's iref
diode on iref). Before: a scratch copy of the same deck with bc7e66f's cell beside the new
one (the new cell's figures agreed with the bench's to the last digit shown).

| corner | x vs Vx, new | x vs Vx, before | Iref into the diode vs Vx/Rb, new | before | ao, new |
|---|---|---|---|---|---|
| tt_0p70v_25c | -0.36 % | +2.15 % | -1.61 % | +1.27 % | 0.239 V |
| ss_0p665v_125c | -0.80 % | +13.85 % | -2.25 % | +13.26 % | 0.221 V |
| ss_0p665v_m40c | -1.39 % | -0.26 % | -4.51 % | -2.45 % | 0.159 V |
| ff_0p735v_125c | +2.40 % | +32.88 % | +2.75 % | +35.11 % | 0.333 V |
| ff_0p735v_m40c | -0.17 % | +0.88 % | -1.09 % | +0.18 % | 0.265 V |

x (the current through Rb) is within 2.4 % of Vx/Rb at every corner. The copy delivered
to the pump's diode is within 2.75 % except at ss_0p665v_m40c, -4.5 %: the copy (Nb2) sees
a smaller source-drain voltage than the pass (the diode's ~0.4 V against x's 0.24 V) and
its output conductance takes the rest (open: a longer pass and copy, or a cascode on Nb2).

**What moves.** The coarse current, and so the ring's band curves, where the reference
was off. vbn / vbp at vmid, new minus before: -2.8 / +3.3 mV (tt), -15.9 / +18.9 mV
(ss_0p665v_125c), -2.8 / +2.8 mV (ss_0p665v_m40c), -26.4 / +32.1 mV (ff_0p735v_125c),
-1.2 / +1.3 mV (ff_0p735v_m40c): the ring runs slower, as designed, most at the hot
corners. vbn's span from vlo to vhi (the fine gain): 29.2 mV against 29.0 (tt), 30.7
against 29.1 (ss_0p665v_125c), 29.9 against 30.1 (ss_0p665v_m40c), 28.9 against 25.4
(ff_0p735v_125c), 27.4 against 27.4 (ff_0p735v_m40c). The osc bench's curves and the
model's parameters from before this change are stale, most at the hot corners.
