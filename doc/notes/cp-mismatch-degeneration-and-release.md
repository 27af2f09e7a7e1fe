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

**Measured after the fix** (see the report of this change for the runs; figures there):
`benches/blocks/cp_mc.py --corner tt_0p70v_25c`, 30 seeds at code 16 and 0.35 V: mismatch
sigma 3.97 % (mean +0.96 %, -6.6 % to +8.5 %; worst over 0.25-0.45 V 8.8 %), current
16.03 uA mean, 3.2 % sigma.

**Still open.** Nominal matching over out at the hot corners (a scratch DC deck, code 16
and 31): within 1 % over 0.3-0.5 V at ff_0p735v_125c and 0.3-0.45 V at ss_0p665v_125c, but
3-6 % at 0.2-0.25 V (the sinks' 100 mV drop plus 4 Ut leaves them out of saturation at
125 C) and -5 % at 0.5 V at ss_0p665v_125c. The off units' leakage still adds ~0.1 uA at
ff_0p735v_125c (code 1 reads 1.10 uA).
