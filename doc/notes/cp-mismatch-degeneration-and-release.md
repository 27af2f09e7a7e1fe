# cp: up/down mismatch of 15 % sigma, a 30 % current spread and a vbp step at pump_en (first cut)

**Failures (the pump of commit 282fa42, 2.5 uA a code):** under mismatch (mc = 1, one
threshold offset of vt_sigma = 20 mV a device instance) the model bench's 30 seeds gave an
up/down mismatch of 14.7 % sigma at code 16 (worst -39 %, static offset +23.5 ps at tt) and
a current that moved 30 % sigma with the seed
(doc/notes/modelbench-pump-mismatch-worst-seed.md); at pump_en vbp stepped +41 mV and took
~8 ns to settle, so the first two comparisons after a release ran ~20 % strong
(doc/notes/loop-model-agreement.md, cause 1).

**Causes.** (1) Every unit ran at ~0.6 uA a fin, gm/I ~19/V (nmos) and ~13/V (pmos): a
unit's current moved 25-40 % per 20 mV of offset, and only 16 instances a group averaged
it; the reference was a diode of 2 instances, which every bit mirrored. (2) The bit gates
switched from the rail onto vbn and vbp when en rose: their gate charge came out of those
nodes.

**Fix (cells/cp.sp, commit 46f5d45 and after).**
- Units of nfin 1, l 160n at 0.25 uA; 4 units a 1.0 uA LSB (Iref/5, doc/notes/loop-sizing.md);
  the reference a diode of 20 units; replica legs of 64 units a side (16 uA).
- Every group of units (a bit, the reference, a replica leg, a tail) shares one source
  resistor: 100 mV drop on the nmos side, 50 mV on the pmos side. The group's current then
  moves with its mean offset by 1/(1/(gm/I) + I R) ~ 7/V (nmos) instead of ~26/V. The
  resistors draw no per-instance offset (ideal R with the global rspread); with
  iref = Vx/Rb the drop is free of rspread. One resistor a group keeps a group's units on
  one source node, so nominal runs still fold each group into one device (87 devices folded,
  644 unfolded).
- The pmos drop is 50 mV, not 100: with 100 mV, vbp fell to ~0.31 V at tt and OTA A's nmos
  pair could no longer pull it there with out at 0.5 V (x sat 37 mV under out, mismatch
  -5.8 % at code 31, 0.5 V; scratch run). slvt pmos sources (higher vbp) were tried and
  dropped: at ss_0p665v_125c the 120 off source units leaked ~0.4 uA into sp (+37 % at
  code 1).
- en no longer touches the bit gates (they follow g_k alone). It drives a device in series
  with each out-side steering unit (16 units of nfin 4 a side, replicated in the replica
  leg). A transmission gate from a shared node to out was tried first and dropped: slvt
  nfin 8 gave 27-86 mV at 30 uA at ss_0p665v_125c, and a gate large enough would leak into
  the held node.
- OTA B's tails 32 uA (were 10): while a DC bench holds code 31 in one direction, all of
  the other direction's current flows through dmy, and a weaker buffer let dmy fall to
  ~0.05 V; the off steering device then leaked 0.2 uA at 125 C (up/down 2.7 % apart at
  ff_0p735v_125c, 0.35 V; 0.7 % with the 32 uA tails).

- dmy-side twins of the enable devices (always on) and keepers that hold the enable
  midpoints at dmy while en is low (commit d128fbd): without the keepers the midpoints
  drifted (0.57 V and 0.18 V at ff_0p735v_m40c) and en's rise moved up to 0.24 fC.

**Measured after the fix** (scratch runs of the project's decks; the nominal ones with the
cells folded by spice.fold_units, the same circuit at mc = 0):
- `benches/blocks/cp_mc.py --corner C` (cp of 46f5d45, pfd of 21d9369), 30 seeds, code 16,
  0.35 V: tt_0p70v_25c mismatch sigma 3.97 % (mean +0.96 %, -6.6 to +8.5 %), current
  16.03 uA, 3.2 % sigma; ss_0p665v_125c 3.19 % (-5.1 to +7.2 %), 15.95 uA, 2.5 % sigma.
  The pair of the worst seeds: tt seed 11 -10.7 ps, seed 7 -0.03 ps; ss_0p665v_125c
  seed 7 +6.6 ps, seed 11 -4.7 ps (nominal +5.8 ps): the pfd's share dominates
  (doc/notes/pfd-mismatch-static-offset.md). Rerun on the cp of d128fbd at tt
  (`--pair-seeds 11,7`; the added devices move the replica's draws): seed 11 mismatch
  +5.9 %, pair -12.9 ps; seed 7 +7.6 %, +2.1 ps; nominal pair -1.36 ps.
- `benches/blocks/cp_release.sp` (cp of d128fbd), five corners: first pulse after en within
  -0.06 to +0.28 % of the settled pulse (was +19.7 % by the loop bench at tt), vbp moves
  1.1-1.6 mV, vbn 0.02-0.16 mV; en's own edge moves -0.27 to +0.09 fC into out.
- `benches/blocks/cp.sp` (cp of d128fbd), five corners, gains 1-31, out 0.2-0.5 V:
  worst nominal up/down mismatch 0.93 % (tt), 1.07 % (ss_0p665v_m40c), 0.49 %
  (ff_0p735v_m40c); at ss_0p665v_125c 1.07 % over 0.25-0.45 V at gain 16 but 4-6 % at 0.2
  and 0.5 V; at ff_0p735v_125c 0.74 % at 0.35 V, 1.6-6.1 % at 0.2-0.3 V. Nominal pair
  offset -1.35 (tt), -0.47, +4.79 (ss -40 C, 125 C), -2.33, -4.68 ps (ff 125 C, -40 C).

**Still open.** (1) The pair's worst seed (~11 ps at tt) and the nominal offset at
ss_0p665v_125c and ff_0p735v_m40c (+4.8, -4.7 ps): at 16 uA instead of 40 uA a given
switching charge is 2.5 times as many ps, and the steering pairs (16 x nfin 4, sized for
40-77 uA) are now oversized; smaller steering units and the pfd's matching are next.
(2) The bottom of the window at 125 C (sinks out of saturation: 100 mV drop plus 4 Ut).
(3) Standby leakage into out at ff_0p735v_125c (en low, up = dn = 0): 0.026 nA at
0.35 V but 2.2 nA at 0.5 V, where OTA B leaves dmy at 0.45 V (its mirror loads, nfin 2,
were sized for the earlier 4 uA tails). (4) The off units' leakage still adds ~0.1 uA at
ff_0p735v_125c (code 1 reads 1.10 uA).
