# cp: the trim's ideal code spread past what a 5-bit gain holds; a 6-bit gain of 0.5 uA

**Finding (design review P1, S3).** The gain trim sets code = round(G0/dcount), so the
spread of the ring's fine gain over the corners and ratios becomes the spread of the code.
With the fine pair (doc/notes/bias-fine-pair.md) the ideal code still spans 2.32:1 (12.3 to
28.5 in the pair's clean-clone run, design review S3). A 5-bit code of 1.0 uA holds 1.94:1
between its coarsest useful code 16 and its top 31, so one end lands either on the clamp at
31, where the loop gain falls short of its target (0.68-0.95 of it at the slow corners in
the first sizing, doc/notes/loop-sizing.md), or below 16, where one code is more than 6 %
of the current.

**Fix.** The gain code is 6 bits: Icp = code x 0.5 uA (Iref/10), code 0..63, top 31.5 uA
(about the old code 31's 31 uA). The logic's G0 doubles (770 to 1540, rtl/elaqon_ctrl.sv),
so the trimmed loops keep their bandwidth: the same K = G0 LSB R1 fref/(W (vhi - vlo)), and
the ideal codes scale to about 23-53 (the pair's 12.3-28.5 were at G0 830). The trim clamps
to 1..63 (model.linear.trim_code), and one code is at most 4.3 % of the current at the
low end of that range. The band code stays 5 bits.

In `cells/cp.sp` the units and their bias are unchanged (nfin 1, l 160n at 0.25 uA, Iref
5 uA into a 20-unit diode, one source resistor a group: 100 mV on the nmos side, 50 mV on
the pmos side). Bit k is 2 x 2^k units a side for k = 0..5 (2, 4, 8, 16, 32, 64: 126 units
a side, was 124 in 4 x 2^k for k = 0..4). Each bit keeps its own source resistor, 400 kohm
(sinks) or 200 kohm (sources) over its unit count: 200k/100k for bit 0 down to 6.25k/3.125k
for bit 5. Bit 5 is the old bit 4, and code 32 carries old code 16's 16 uA. The new port
g5 has its own gate switches (gn5, gp5) like the other bits. The replica leg (64 units a side, 16 uA)
matches a unit to a unit and serves every code unchanged. OTA B's tails (128 units, 32 uA)
now face code 63's 126 units (31.5 uA) held in one direction in the DC benches, against
124 before. Their margin is smaller, but they hold (below). The pair, steering and enable
devices are unchanged (sized for ~31 uA).

Every deck and model that knew the 5-bit gain follows it:
- Ports g0..g5 and gain0..gain5: `cells/elaqon_pll.sp`, `behav/cp.sp`, and every cp
  instance the benches write (pytest `test_every_bench_cp_instance_wires_the_cell_ports`).
- The gain codes: the pump deck measures all 64; `PUMP_CODE` 32 (16 uA, as code 16 was)
  for the seeds, the pair, the kick and the leakage decks; `PUMP_VT_CODES` 1, 16, 32, 63.
  `bits()` refuses a code that its pins cannot hold, where it used to cut it to the low bits.
- `model.params`: 64 codes, checked, and the synthetic set at 0.5 uA a code.
- `model.zloop`: gain 0..63.
- `model.linear`: clamp 1..63; its sizing defaults are G0 1540 and LSB 0.5 uA.
- `behav/cp.sp` was still at the frame's 2.5 uA a code, from the first pump cut. It now has the
  cell's 0.5 uA, so the behavioural loop trims to the design's loop gain.

## Runs (tt_0p70v_25c, cells of commit 6476b6f, nominal devices folded)

`python3 benches/lib/rundeck.py benches/blocks/cp.sp --corner tt_0p70v_25c --cells pfd,cp
--fold`: 48 s wall on a shared machine. The unfolded deck is the same circuit, but two of
its both-off DC sweeps stopped on node iref (timestep too small), and its pair transient ran
past 37 minutes before it was stopped. Its code-1 currents agreed with the folded run's
within 0.03 %, and its worst held mismatch at each code within 0.02 points.

| code | up / down at 0.2 V (uA) | at 0.35 V | at 0.5 V | (up - dn)/mean 0.2 / 0.35 / 0.5 V (%) |
|---|---|---|---|---|
| 1 | 0.4911 / 0.4864 | 0.5004 / 0.5002 | 0.5044 / 0.5065 | +0.96 / +0.04 / -0.41 |
| 2 | 0.9806 / 0.9716 | 0.9994 / 0.9989 | 1.0075 / 1.0111 | +0.93 / +0.04 / -0.36 |
| 16 | 7.830 / 7.760 | 7.983 / 7.979 | 8.045 / 8.071 | +0.90 / +0.04 / -0.32 |
| 32 | 15.649 / 15.508 | 15.959 / 15.954 | 16.076 / 16.133 | +0.90 / +0.03 / -0.35 |
| 48 | 23.460 / 23.246 | 23.930 / 23.925 | 24.094 / 24.187 | +0.92 / +0.02 / -0.39 |
| 63 | 30.777 / 30.491 | 31.399 / 31.394 | 31.598 / 31.732 | +0.93 / +0.01 / -0.43 |

Worst held mismatch 0.96 % (code 1, 0.2 V). The cell of d128fbd read 0.93 % at tt
(doc/notes/cp-mismatch-degeneration-and-release.md). Current per code 0.498-0.500 uA at
0.35 V.

OTA B with one direction held: dmy sits within 173 mV of out over 0.2-0.5 V at code 63
(-173 mV at 0.5 V up, +130 mV at 0.2 V down). At code 32 the figure is 123 mV, and it grows
steadily with the code, with no collapse towards a rail. Even at code 1, dmy sits -71 mV
from out at 0.5 V and +35 mV at 0.2 V: the buffer's own offsets at the ends of its input
range. The held current goes to out, so the held match is the same at code 63 as at code 1.

The pfd + cp pair at code 32: -0.022 fC a cycle, static offset -1.38 ps (d128fbd's at code
16: -1.35 ps), pair power 72.9 uW. With en low, 0.006 nA flows into out at 0.35 V.

`python3 benches/lib/rundeck.py benches/blocks/cp_release.sp --corner tt_0p70v_25c --cells cp
--fold` (code 32), 10 s: the first pulse after en is +0.049 % of the settled 1.056 fC, the
next three -0.026, -0.012, -0.006 %; vbp moves 1.31 mV, vbn 0.13 mV; en's own edge puts
-0.105 fC into out.

The model bench's pump deck (`benches/lib/blockdecks.py` `pump`, after `levels`), in
`ELAQON_JOBS=2 python3 benches/pll.py params --corner tt_0p70v_25c --out DIR`, whose
whole set of block decks ran in 708 s on a shared machine (the pump deck 650 s wall, 201 s
of analysis in 35 runs, beside the other decks). iref 4.976 uA, vmid 0.3498 V.

| code | 1 | 2 | 16 | 23 | 32 | 40 | 53 | 63 |
|---|---|---|---|---|---|---|---|---|
| up (uA) | 0.4980 | 0.9946 | 7.9436 | 11.4164 | 15.8789 | 19.8447 | 26.2854 | 31.2366 |
| down (uA) | 0.4978 | 0.9941 | 7.9415 | 11.4135 | 15.8780 | 19.8450 | 26.2890 | 31.2460 |
| (up - dn)/mean (%) | +0.045 | +0.044 | +0.027 | +0.025 | +0.006 | -0.001 | -0.014 | -0.030 |

Every code's current is above the one before it, both ways: steps of 0.494-0.498 uA,
0.495 uA up from code 31 to 32. The deck now checks this. Up and down stay within 0.05 % at
every code. With up and down both off at code 63, -0.07 nA flows. Over 0.2-0.5 V the
nominal window reads at most 0.96 % (code 1), 0.83 % at code 32, 0.79 % at code 63.
t_reset 31.1 ps, q_pair +0.023 fC, pair power 72.7 uW.

Thirty seeds at code 32, vmid: mismatch sigma 3.80 %, mean +0.23 %; current 15.94 uA,
3.1 % sigma. The tests/cases files of the 5-bit cell read 3.33 % (tt), 3.10 % and 3.46 %.
The worst seed, 27, reads -13.85 % (14.33 uA up, 16.46 down). Its pair charge is
-0.31 fC, a static offset of +19.6 ps, where the worst seed of the 5-bit cell's tt file read
+5.9 % and 8.1 ps. To find its cause, each group of seed 27's devices was run alone (scratch
runs of the seed's deck, the other devices' draws multiplied by 0 so that the draw
sequence is kept): the bit-5 sinks give -5.59 %, the replica pmos -8.64 %, the bit-5
sources +0.54 %, the replica nmos -0.14 %, OTA A +0.09 %, and each other group under 0.01 %.
So two 64-unit groups, each near 3 sigma of its own (~1.8-2.8 %), fall in the same seed.
Code 32 is built as old code 16 was (one 64-unit bit, the same replica), and the other 29
seeds read 2.8 % sigma (-4.2 to +6.0 %). It is a draw, not a change of the matching:
the added units move every later instance's draw. The regenerated tt file will still carry
it as `mismatch_worst`.

The rest of that run: every deck ran, and its `params.json` (64 codes) loads. Against
the tt file of the 5-bit cell (tests/cases, cells of 2b2cb09, whose cp is the cell before
this change): t_reset 31.07 ps both, q_pair +0.023 against +0.023 fC, i_leak -0.46 nA
both, c2 295.7 against 295.4 fF, code 32 15.879 / 15.878 uA up / down against old code 16's
15.880 / 15.879. q_kick reads +0.036 fC against -0.21 fC, but this comes from the bias of
later commits (its lock point; tau_ring too, 24 against 40 ps), not from the pump: the kick
deck at this run's vt_lock (0.3364 V) gives +0.0361 fC on the cells of a0864ba (5-bit
cp) and on those of 6476b6f alike (scratch runs of `blockdecks.kick`).

The trim on this run's band curves (model.linear.trim_code, W 256, at each N's band nearest
vmid): dcount 52 / 50 / 52 at N 10 / 12 / 14, so G0 1540 gives codes 30 / 31 / 30
(ideal 29.6-30.8) and, by model.linear, 24.7 / 22.5 / 24.7 MHz with 0.73-0.78 dB of
peaking. With G0 left at 770 the codes would be 15 and the bandwidth 10.4-11.8 MHz: the
cell and the logic's G0 1540 go together.

## In the whole runs

The trim case of the logic bench (`tests/logic/cases.py`, `trim_n4_n10/12/14`) judged the
trimmed code within one code of G0/D_ideal. With the LSB halved, one code is half the
current it was, while the trim's resolution is still one count of D: at ss_0p665v_125c D
is ~30 counts and one count moves the code by G0/D^2 = 1540/30^2 = 1.7 codes. On a
scratch copy whose parameter files carried the 5-bit files' currents at twice the code,
`trim_n4_n12` failed there (D 30 against 29.52: code 51 against the ideal 52.17; the
5-bit logic on the same counts read 26 against 26.08). The case's bar is now stated in
current, 1.0 uA, as it was with the 5-bit code (two codes of 0.5 uA); on the parameter
files generated from these cells (`tests/cases/`, 9b7e65f) every trim lies within 0.99
codes of its ideal.

**Failure: the model bench at ss_0p665v_m40c** (the clean-clone CI run of c802617): the
pump pair's deck for seed 11 (one of the two worst seeds of the screen) found no
operating point from the nominal point's `.nodeset` ("Transient op failed, timestep too
small; trouble with node iref", at 5, 2 and 1 ps steps), so the bench stopped and six
rows had no figure there. Scratch copies of that deck: with `.option noopiter` it solved
(125 s; pair charge +0.1187 fC), with 10 Gohm shunts +0.1118 fC, with 1 Gohm +0.0495 fC
(the shunts carry charge out of the pump's own nodes). **Fix** (bb86676): where a seed's
pair deck fails at its operating point it runs again with gmin stepping first
(noopiter), whose solution carries no added conductance, before a smaller step.

**The worst seed's sign.** The 6-bit cell's draw puts its worst pump seed at up below
down at every corner (mismatch_worst -13.9 % tt, -11.9 % ss_0p665v_125c, -14.9 %
ss_0p665v_m40c, -11.0 % ff_0p735v_125c, -14.7 % ff_0p735v_m40c, the model benches of the
clean-clone run of bb86676), where the 5-bit cell's worst seed had up above down (+5.9 to
+7.9 %, the run of a0864ba). The model's relock and cold start run with that seed's pump:
its static offset now lies on the other side of the exit's first-edge error, and
relock_ns fell from 102-124 ns (the run of a0864ba) to 28-58 ns at the five corners (the
run of bb86676), with the peak error the same (191.3 ps at tt). The rows are
met either way; the static offset of that seed in the model is ~6 ps (5.8 ps at
ss_0p665v_125c's cold starts in the logic bench).

## Open

- The cp block benches (`benches/blocks/cp.sp`, `cp_release.sp`) were run at tt only;
  the model bench's pump deck runs at every corner in CI. The pump deck's both-off check
  is 2 % of code 1 (10 nA now, 20 nA before); the both-off current of the 5-bit cell's
  pump decks in the run of a0864ba was at most 0.13 nA (ff_0p735v_125c). OTA B's margin at
  ff_0p735v_125c and at the window's top is not measured apart.
