# Loop sizing after the gain trim (N4, R1, R2)

**Status:** sized from all five corners' band curves (the interim version of this note,
commit 82d78af, had four; the numbers did not move).

## The numbers (for cells/cp.sp, cells/lf.sp and the gain trim in rtl/)

| quantity | first cut | sized here | why |
|---|---|---|---|
| pump LSB | 2.5 uA (Iref/2) | **1.0 uA = Iref/5** (Iref = Vx/Rb = 5 uA) | trimmed code >= 16 at the highest Kv, bandwidth centred in 15-30 MHz |
| pump current, codes 16..31 | 40-77.5 uA | 16-31 uA | |
| trim window W | 256 | **256** | R2: dcount 22-57, so +-1 is <= 4.5 % |
| G0 | - | **912** (code = round(912/(count_hi - count_lo)), clamped 1..31) | code 16 at dcount 57, the largest seen (+1 count error included) |
| R1 | 14 kohm | **12.6 kohm** (x rspread) | with LSB 1.0 uA, the same LSB x R1 as 0.9 uA x 14 kohm |
| C1 | 8 pF | **8 pF** (x cspread) | unchanged: the zero (1.6 MHz at tt) keeps peaking under 1 dB |
| C2 | 270 fF | **270 fF** (x cspread) | unchanged: no better margin from 150-350 fF |

The loop gain after the trim is K = Icp Kv R1/N = G0 LSB R1 fref/(W (vhi - vlo))
= 912 x 1.0 uA x 12.6 kohm x 500 MHz/(256 x 0.2 V) = 1.12e8 rad/s (17.9 MHz), free of
Kv, N and R spread, since LSB = (Vx/Rb)/5 and R1 are resistors of one kind and
Vx/(vhi - vlo) is a ratio of one ladder. What K cannot cancel, and what sets the spread
below: the trim measures the chord of the band curve between vlo and vhi while the loop
sees the local slope at its lock point (the ring's curves bend: at tt the slope is 0.93
f/V on the lower half of the window and 0.68 on the upper), the 5-bit clamp at the
low-Kv corners, and the count error of +-1 in dcount.

## What was run

- Band curves: `signoff sim signoff/elaqon.toml osc --corner C --out build/signoff/model-osc-C`
  at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, cells and benches/osc.py of commit
  a2e492e. ss_0p665v_m40c and ff_0p735v_125c by the same osc.py (a2e492e's, run from a copy
  with `--corner C` and its own SIGNOFF_DIR, because the working tree's was being edited
  and two signoff runs of it had failed on that edit); ff_0p735v_m40c once more the same
  way gave the same osc_curves.csv line for line. Each gives f at vt = 0.22, 0.35 and
  0.48 V for the 32 bands (osc_curves.csv). Kv at the 7 GHz band, per f per volt, from the
  same runs: 0.83 (tt), 0.45 (ss 125 C), 0.53 (ss -40 C), 0.71 (ff 125 C), 1.08 (ff -40 C).
- Sizing: `python3 -m model.linear --curves CORNER=.../osc_curves.csv ...` (model/linear.py,
  its `main`, defaults as below): a monotone cubic through each band's three points; for
  each N the bands whose lock vt lies within half a band step (in vt, at vmid) plus 10 mV of
  vmid (where PLACE leaves it), or the nearest when none does; the counts at vlo and vhi as
  freqcnt makes them (whole fb periods in W cycles), dcount -1/0/+1, the code by the trim
  rule; Icp = code x LSB/rspread, R1 x rspread, C1 and C2 x cspread (spreads read from
  signoff/elaqon.limits.toml); then bandwidth and peaking of the full sampled third-order
  loop, H = L/(1 + L) with L(z) the impulse-invariant transform of pump + R1-C1-C2 + ring
  with a loop delay (ring edge to fb edge) of 100 ps, an assumption until the model bench
  measures t_div (0 and 200 ps move the ends by at most 0.4 MHz). Never the second-order
  formula (R1).

## Result (that run; G0 912, LSB 1.0 uA, W 256, R1 12.6 kohm, C1 8 pF, C2 270 fF)

| corner | N | bands | lock vt (V) | local Kv (f/V) | code (G0/dcount) | bw (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 10 | 18 | 0.361 | 0.762 | 22-23 (22.2-23.4) | 24.3-25.5 | 0.70-0.72 |
| tt_0p70v_25c | 12 | 13 | 0.351 | 0.789 | 21-22 (21.2-22.2) | 24.0-25.3 | 0.70-0.72 |
| tt_0p70v_25c | 14 | 9-10 | 0.329-0.387 | 0.716-0.854 | 21-23 (21.2-23.4) | 22.7-27.5 | 0.67-0.75 |
| ss_0p665v_125c | 10 | 9 | 0.357 | 0.451 | 31 (36.5-39.7) | 20.2 | 0.64 |
| ss_0p665v_125c | 12 | 5 | 0.301 | 0.529 | 31 (36.5-39.7) | 23.7 | 0.59 |
| ss_0p665v_125c | 14 | 2-3 | 0.301-0.417 | 0.356-0.493 | 31 (39.7-45.6) | 15.7-22.2 | 0.61-0.74 |
| ss_0p665v_m40c | 10 | 13-14 | 0.299-0.388 | 0.422-0.608 | 31 (32.6-38.0) | 18.5-27.6 | 0.68-0.88 |
| ss_0p665v_m40c | 12 | 10 | 0.372 | 0.450 | 31 (35.1-38.0) | 19.8 | 0.84 |
| ss_0p665v_m40c | 14 | 7 | 0.363 | 0.462 | 31 (33.8-36.5) | 20.4 | 0.82 |
| ff_0p735v_125c | 10 | 27 | 0.341 | 0.693 | 25-27 (25.3-26.8) | 25.2-27.3 | 0.69-0.72 |
| ff_0p735v_125c | 12 | 20-21 | 0.335-0.377 | 0.646-0.706 | 25-27 (24.6-26.8) | 23.3-26.8 | 0.70-0.76 |
| ff_0p735v_125c | 14 | 15 | 0.332 | 0.713 | 25-26 (24.6-26.1) | 26.0-27.1 | 0.69-0.71 |
| ff_0p735v_m40c | 10 | 31 | 0.288 | 1.233 | 16 (15.7-16.3) | 28.5 | 0.88 |
| ff_0p735v_m40c | 12 | 26-27 | 0.343-0.368 | 0.979-1.046 | 17-18 (16.6-17.9) | 23.6-25.4 | 0.95-0.99 |
| ff_0p735v_m40c | 14 | 20-21 | 0.334-0.362 | 0.999-1.080 | 17-18 (16.6-17.9) | 24.1-26.3 | 0.92-0.98 |

Bandwidth 15.7 MHz (ss_0p665v_125c, N 14, band 3 at vt 0.417 V) to 28.5 MHz
(ff_0p735v_m40c, N 10, the slowest band at vt 0.288 V: no slower band to step to); peaking
at most 0.99 dB; the least unclamped code is 15.7, which rounds to 16. These are the
model's design figures from the osc bench's curves, not the model bench's rows, which come
from the logic's own trim in the cosimulation at each corner.

**The clamp at 31.** Both slow corners want codes 33-46 (their chord is 0.43-0.47 f per
volt) and get 31: K falls to 0.68-0.95 of its target. The same run with codes up to 63
(`--code-max 63`) gives 21.1-30.1 MHz at ss_0p665v_125c and 21.1-31.3 MHz at
ss_0p665v_m40c: the clamp costs up to a third of the bandwidth there, but it is also what
keeps the lock points low in the window, where the local slope is 1.1-1.4 times the chord,
under 30 MHz. The margins are thin at both ends (0.7 MHz at 15, 1.5 MHz at 30): the
bandwidth moves with the local slope over the landing zone, which the ring's bent curves
set, not the filter: a scratch sweep (not committed) of C1 4-10 pF and C2 150-350 fF, with
K re-centred each time, on the tt, ss_0p665v_125c and ff_0p735v_m40c curves, gave no
better margin than 5-6 % of the bandwidth at either end. A flatter fine path (the osc
helper's) or a trim whose force points bracket the lock point more closely would widen
them.

**Relock with this loop (an estimate on the synthetic parameter set of model/params.py at
code 22, the trim's code for its 0.82 f per volt; not a row).** After 10 us of standby,
`Plant` relocks to within 10 ps, held 64 cycles, in 2-48 ns with a first-edge error of
0 ps, 14-24 ns at -50 ps, 16-74 ns at +50 ps, 18-94 ns at +100 ps and 50-110 ns at
+150 ps (droop 0, 0.75 or 2 mV, release kick 0 or -1.4 fC, worst-seed pump of 3 %;
scratch script, not committed). The droop sets most of it: 2 mV costs ~45-60 ns.

**What the logic's budget should know.** The architecture's cold-start split counts the
trim as 2 x (48 guard + 192) cycles; with W = 256 it is 2 x (48 + 256) = 608 cycles,
1.22 us. G0 scales with W (G0/W fixed at 3.5625): at W = 192, G0 = 684, and dcount falls
to 17-43, so one count is up to 6 % of K.

## For the other blocks

- cp: LSB 1.0 uA, that is Iref/5 (an iref diode of 5 units and binary bits of 1, 2, 4, 8
  and 16 units of 1.0 uA, or the same ratio in other units); up/down matching as before.
- lf: R1 12.6 kohm x rspread; C1 and C2 unchanged.
- rtl (gaintrim): W = 256, G0 = 912, code = round(G0/(count_hi - count_lo)) clamped to
  1..31.
