# cp: "up ~7 % below down at the lock point" was the pfd's timing, not the pump; its fix not kept

**Finding (design review S10).** The loop bench reads the pump's up current ~7 % below its
down current at every corner (15.4 against 16.5 uA at tt, 22.7 against 24.4 uA at
ss_0p665v_125c). The review took this for a systematic error in cells/cp.sp and asked for up
and down within 2 % at the lock point at every code the trim uses.

**Result.** The pump is not the cause. Held at vmid, its up and down currents agree within
0.82 % at every code 10-31 and every corner. The loop bench does not measure held currents.
It takes the slope of the charge of a pfd + cp + lf comparison between 0 and +-50 ps of
input offset. In that slope, ~4.5 of the ~6.5 % came from the pfd: each of its flops set
faster when it was set second, the dn flop by 2.7 ps and the up flop by 0.6 ps. The near
detector's nor loaded qu and qd unequally. Mirroring two of its four stacks (commit
9131f86, cells/pfd.sp) brought the loop bench's up and down within 0.4-2.6 %. But it also
moved the pair's charge at zero offset, and lock_corners at ss_0p665v_125c read 11.22 ps
with it against 10.18 ps before. So it was reverted (96acf3e): the cells are as at
0ab7c17. No cp device was changed.

## 1. The pump held at vmid (before = after: cells/cp.sp is unchanged)

The model bench's pump deck (`benches/lib/blockdecks.py` `_states_deck`: held states, 40 ns
each, folded cells), run from a scratch driver at codes 10-31, up and down at vmid. iref and
vmid come from the bias as the loop bench's levels deck gives them (`benches/loop.py`
`Loop.levels`). Cells of 0ab7c17.

| corner | iref (uA) | code 12 up / dn (uA) / % | 16 | 20 | 24 | 31 | worst of 10-31 (%) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 4.976 | 11.91 / 11.91 / +0.02 | 15.88 / 15.88 / +0.01 | 19.85 / 19.85 / -0.00 | 23.81 / 23.81 / -0.01 | 30.74 / 30.75 / -0.03 | -0.03 |
| ss_0p665v_125c | 4.033 | 9.67 / 9.63 / +0.46 | 12.86 / 12.83 / +0.30 | 16.06 / 16.02 / +0.23 | 19.25 / 19.22 / +0.16 | 24.83 / 24.81 / +0.06 | +0.58 |
| ss_0p665v_m40c | 5.804 | 13.83 / 13.83 / -0.00 | 18.43 / 18.43 / -0.02 | 23.03 / 23.04 / -0.03 | 27.63 / 27.64 / -0.04 | 35.67 / 35.69 / -0.07 | -0.07 |
| ff_0p735v_125c | 4.704 | 11.35 / 11.27 / +0.73 | 15.09 / 15.00 / +0.62 | 18.84 / 18.73 / +0.56 | 22.58 / 22.46 / +0.51 | 29.12 / 28.99 / +0.46 | +0.82 |
| ff_0p735v_m40c | 6.529 | 15.64 / 15.64 / +0.01 | 20.85 / 20.85 / +0.00 | 26.06 / 26.06 / -0.00 | 31.26 / 31.26 / -0.01 | 40.37 / 40.38 / -0.02 | -0.02 |

(% is (up - dn)/mean.) Over vt 0.2-0.5 V the window is as before: within 0.5 % from 0.25 to
0.45 V, and up to +6.0 % at 0.2 V (ff_0p735v_125c, the sinks' headroom at 125 C).
tests/cases/*.json, from the model bench, hold the same: icp_up and icp_dn within 0.56 % at
every code from 10 to 31.

The cp alone with ideal pulses gives the same result. The scratch deck has out on an ideal
source at vmid, up and dn driven by 15 ps edges with ideal complements, and pulses of 30/30,
80/30 and 30/80 ps. Per ps of added width, up and down are 16.84 and 16.94 uA at tt, code
17 (-0.6 %), and 15.64 and 15.62 uA at ff_0p735v_m40c, code 12 (+0.1 %, DC 15.64).

## 2. What the loop bench measures, and where the 7 % came from

The loop bench's own pump deck (`Loop.pump`: cp + lf + pfd, the filter preset at vmid, the
pfd's inputs from smooth sources) was run alone from a scratch driver. It reproduces the CI
figures: 15.41 / 16.46 uA at tt, code 17, and 22.87 / 24.40 uA at ss_0p665v_125c, code 31.
It reads i_up = (q(+50 ps) - q(0))/50 ps and i_dn = (q(0) - q(-50 ps))/50 ps.

The up and dn waveforms of that deck give each comparison's net pulse width (up's width less
dn's, at vdd/2). At tt, 50 ps of late fb added only 48.35 ps of net up, and 50 ps of early
fb added 50.68 ps of net down. Every corner was alike: 48.3-48.6 against 50.5-51.1 ps.
Inside the pfd (tt, deck instrumented, delays from each flop's own clock edge):

| flop set | qd rises | dn rises | qu rises | up rises |
|---|---|---|---|---|
| both together (0 ps) | 16.46 | 35.43 | 15.91 | 35.69 |
| first | 16.07 | 35.06 | 15.82 | 35.56 |
| second, 50 ps after the other | 14.76 | 32.76 | 15.91 | 35.10 |

A flop set second saw its q rise faster, the dn flop by 1.7 ps and its output by 2.7 ps, but
the up flop by only 0.6 ps. The near detector's nor (o = nor(qu, qd), four series-pmos
stacks) had qu's pmos at the rail and qd's at the output in every stack. With qu set first,
the stacks' middle nodes were already pulled low through qd's pmos, and qd's rise met a
lighter load. In the loop bench's slope, the dn flop's 2.7 ps showed up as "up current 4-5 %
low". Per net ps of width, what remained was the pump's own share, 0.7-3.0 % (tt 15.94 /
16.24 uA, ss_0p665v_125c 23.70 / 23.89, ss_0p665v_m40c 23.01 / 23.29, ff_0p735v_125c 15.75 /
16.04, ff_0p735v_m40c 14.39 / 14.83).

The pfd bench alone (`benches/blocks/pfd.sp`) does not show the 2.7 ps. Its outputs drive
3 fF capacitors, not the pump's steering gates. Before the fix it read a 1 ps net offset at
0 ps, and at +-100 ps up - dn was +99.69 / -100.02 ps.

## 3. The pfd fix that was tried (commit 9131f86, reverted in 96acf3e)

The nor's stacks 1 and 3 are mirrored: qd's pmos at the rail, qu's at the output. Stacks 0
and 2 keep the old order. The devices and their unit instances are unchanged (R13); only
two gates per stack were swapped. The same swap on the reset nand's two stacks as well was
tried (scratch) and was worse: -1.6 % at ss_0p665v_125c and -2.3 % at tt.

The loop bench's pump deck was run from a scratch driver, the filter preset at vmid, the
code as each corner's CI loop bench trimmed it (README). It was run before (pfd of 0ab7c17)
and after (9131f86).

| corner | code | before: up / down (uA), (up-dn)/mean | net ps per 50 ps, up / down | q0 (fC) | after: up / down (uA), (up-dn)/mean | net ps per 50 ps, up / down | q0 (fC) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 17 | 15.41 / 16.46, -6.58 % | 48.35 / 50.68 | +0.0030 | 15.86 / 16.12, -1.61 % | 49.57 / 49.45 | -0.0107 |
| ss_0p665v_125c | 31 | 22.87 / 24.40, -6.49 % | 48.25 / 51.09 | -0.0235 | 23.63 / 23.72, -0.38 % | 49.76 / 49.61 | -0.0510 |
| ss_0p665v_m40c | 21 | 22.23 / 23.57, -5.86 % | 48.30 / 50.61 | +0.0021 | 22.77 / 23.05, -1.23 % | 49.45 / 49.42 | -0.0168 |
| ff_0p735v_125c | 18 | 15.29 / 16.31, -6.43 % | 48.53 / 50.82 | +0.0005 | 15.76 / 15.94, -1.09 % | 49.77 / 49.59 | -0.0135 |
| ff_0p735v_m40c | 12 | 14.00 / 14.99, -6.84 % | 48.62 / 50.53 | +0.0291 | 14.34 / 14.71, -2.58 % | 49.62 / 49.53 | +0.0191 |

Other codes, same decks (tt and the corner furthest from 2 %; the other corners at their
trimmed code only). The held currents are section 1's:

| corner | code | before: up / down (uA), (up-dn)/mean | after: up / down (uA), (up-dn)/mean | held (DC) up / down (uA) |
|---|---|---|---|---|
| tt_0p70v_25c | 12 | 10.71 / 11.54, -7.39 % | 11.03 / 11.32, -2.53 % | 11.91 / 11.91 |
| tt_0p70v_25c | 17 | 15.41 / 16.46, -6.58 % | 15.86 / 16.12, -1.61 % | 16.87 / 16.87 |
| tt_0p70v_25c | 24 | 22.02 / 23.41, -6.10 % | 22.63 / 22.89, -1.13 % | 23.81 / 23.81 |
| tt_0p70v_25c | 31 | 28.68 / 30.38, -5.76 % | 29.44 / 29.69, -0.86 % | 30.74 / 30.75 |
| ff_0p735v_m40c | 12 | 14.00 / 14.99, -6.84 % | 14.34 / 14.71, -2.58 % | 15.64 / 15.64 |
| ff_0p735v_m40c | 20 | 23.55 / 25.13, -6.48 % | 24.09 / 24.64, -2.26 % | 26.06 / 26.06 |
| ff_0p735v_m40c | 31 | 36.57 / 39.07, -6.62 % | 37.36 / 38.31, -2.52 % | 40.37 / 40.38 |

After the fix, up and down are within 2 % at tt's codes 17-31 and at the other corners'
trimmed codes. They are still 2.3-2.6 % apart at ff_0p735v_m40c (codes 12, 20, 31) and at
tt code 12. That remainder is the pump's share in pulse operation (Still open, 1).

- q0 is the charge at 0 ps, whose static phase offset is -q0/Icp. That offset moves
  by +0.7 to +1.2 ps: tt -0.2 -> +0.7, ss_0p665v_125c +1.0 -> +2.2, ss_0p665v_m40c -0.1 ->
  +0.7, ff_0p735v_125c 0.0 -> +0.9, ff_0p735v_m40c -2.0 -> -1.3 ps. Its largest size goes
  from 2.0 to 2.2 ps.
- With the stacks mirrored, both flops set second still rise ~1.6 ps sooner, so q(e) is
  steeper within ~+-4 ps of zero, now alike on both sides. At tt, code 17, offsets -50..+50
  ps, q(e)/e after the fix is 18.2-18.5 uA within +-4 ps and 15.6-16.1 uA at +-20 and +-50
  ps. Before the fix it was 18.1-18.9 and 14.9-16.5 uA, up lower at 20 ps (14.94 against
  16.51).
- The pfd bench at tt (`python3 benches/lib/rundeck.py benches/blocks/pfd.sp --corner
  tt_0p70v_25c --cells pfd`), before -> after: near window +25.5 / -22.5 -> +24.5 / -23.5
  ps; widths at 0 ps up 30.83 / dn 29.80 -> 30.48 / 30.40 ps; at +-100 ps up - dn +99.69 /
  -100.02 -> +100.04 / -99.62 ps; shortest pulse 30.31 -> 30.44 ps; power 10.22 uW either
  way.

**The loop bench with it** (`ELAQON_JOBS=1 signoff sim signoff/elaqon.toml loop --corner
ss_0p665v_125c --out build/loop_ss125`, tree of 9131f86, 1035 s, every deck at 1 Gohm),
against the CI run of a87cedf (same cells but the pfd):

| figure | a87cedf (CI) | 9131f86 |
|---|---|---|
| band / code | 3 / 31 | 3 / 31 |
| icp_up / icp_dn (uA) | 22.7 / 24.4 | 23.44 / 23.72 |
| q_pair (fC) / t_reset (ps) | not at hand | -0.0917 / 39.71 |
| phase_error_ps (lock_corners, <= 10) | 10.180 | 11.220 |
| static_offset_ps | 5.527 | 6.660 |
| step_error_pct | 2.90 | 2.63 |
| fit_gain_err_pct / fit_damping_err_pct | -3.55 / -3.34 | -2.94 / -2.04 |
| model_phase_error_ps | 11.773 | 12.706 |

The deck starts at -68.8 ps (fb early). Deck and model agree as closely as before, and the
matched currents did not bring the miss down: it grew by 1.0 ps, about as much as the pair's
static offset grew (+1.15 ps by -q0/Icp above; static_offset_ps +1.13). Matching the slopes
alone does not help lock_corners here. The pfd's zero-offset charge matters as much as the
slopes, so the mirrored stacks would need the offset trimmed with them (e.g. the up and dn
output stages' delays, 11.1 against 10.0 ps from qb). That is pfd work and is not done here.

**Still open.**
- (1) The pump's share in pulse operation. Per net ps of pulse width, up runs 0.7-2.8 %
  below down in the loop bench's deck: 16.00 / 16.30 uA at tt, 14.45 / 14.85 uA at
  ff_0p735v_m40c. Both are 4-8 % under the held current. With ideal pulses into an ideal
  output the same cell is within 0.6 %. So the real pfd edges and the filter's switch
  resistance (the output node swings +-30 mV through each pulse) carry it. Its mechanism is
  not found. At ff_0p735v_m40c the loop bench's pair stays 2.3-2.6 % apart (codes 12, 20 and
  31), and 2.5 % at tt code 12, over the 2 % aim.
- (2) Not run on the mirrored pfd: the mismatch screen (`benches/blocks/cp_mc.py`, 30 seeds: the
  pair's static-offset sigma), the other corners of the pfd bench, and the unfolded DC block
  deck `benches/blocks/cp.sp`. The block deck ran 24 min at tt without finishing and was
  stopped. The held-state deck above measures the same DC currents folded.

## 4. The filter: the model's step response, and why C1 is not changed here

The model is `model.zloop.run_loop` on tests/cases/{tt_0p70v_25c, ss_0p665v_125c,
ff_0p735v_m40c}.json (icp_up / icp_dn as measured held, matched within 0.56 % as in section 1).
At every lock point of N 10/12/14 (`model.linear.sizing_cases`), at the code of
`model.linear.trim_code` (G0 830, W 256), it starts from +80 and -80 ps. The judged figure is
the largest |e| over comparisons 16-79, the loop bench's SETTLE 16 and LAST 64. Bandwidth and
peaking come from `model.linear.closed_loop_bw_peaking`, also with the pump scaled by the
bias seeds' lowest and highest Iref (the model bench's bw_mc). Cold-start lock time and
relock come from the model bench's cosimulation (`benches/lib/modelbench.py` `run_model`:
RTL on Icarus against the model) on the same files with C1 / R1 scaled. A second column
sets up 2 % below down (what the mirrored pfd left), keeping each code's q0.

| C1 x | R1 x | max abs e, 16-79, from +-80 ps: up = down / up 2 % low (ps) | bw, with Iref seeds (MHz) | peaking (dB) | cold-start lock_us tt / ss_0p665v_125c / ff_0p735v_m40c (max of N) | relock_ns |
|---|---|---|---|---|---|---|
| 1.0 | 1.0 | 11.84 / 11.73 | 20.3-28.6 | 1.02 | 2.78 / 3.12 / 2.71 | 116 / 106 / 94 |
| 1.5 | 1.0 | 9.02 / 8.93 | 20.2-28.7 | 0.70 | 2.94 / 3.20 / 2.86 | 100 / 60 / 86 |
| 2.0 | 1.0 | 7.62 / 7.71 | 20.1-28.7 | 0.53 | 3.08 / 3.31 / 3.00 | 64 / 50 / 68 |
| 2.5 | 1.0 | 7.13 / 7.21 | 20.0-28.7 | 0.43 | 3.26 / 3.44 / 3.14 | 48 / 52 / 24 |
| 3.0 | 1.0 | 6.80 / 6.87 | 20.0-28.7 | 0.38 | 3.43 / 3.58 / 3.29 | 26 / 48 / 24 |
| 2.0 | 0.9 | 8.26 / 8.18 | 17.6-26.4 | 0.63 | 3.03 / 3.29 / 2.95 | 106 / 54 / 98 |
| 2.5 | 0.9 | 7.20 / 7.13 | 17.5-26.5 | 0.51 | 3.19 / 3.41 / 3.08 | 68 / 54 / 82 |
| 2.0 | 0.8 | 9.33 / 9.24 | 15.1-23.6 | 0.76 | 3.00 / 3.27 / 2.90 | 144 / 72 / 124 |
| 3.0 | 0.8 | 7.28 / 7.20 | 14.9-23.6 | 0.53 | 3.27 / 3.49 / 3.14 | 90 / 34 / 106 |

- As built (C1 8 pF, R1 12.6 kohm) the model misses 8 ps at every corner on these files.
  The worst is ff_0p735v_m40c from +80 ps: 11.84 ps at N 14, band 19, code 11. ss_0p665v_125c
  reads 10.02, tt 9.67. The error is the loop's slow tail: from +80 ps, the mean over
  comparisons 60-79 is still -1.4 to -3.9 ps, against a settled offset of -1.35 ps (tt,
  600 comparisons). The proxies for the two corners without a parameter file (tt's curves
  and pump with ss_0p665v_m40c's and ff_0p735v_125c's R and C spreads) read 9.22 and 10.07
  ps.
- The pump's up/down match hardly moves it. At tt, code 17, N 14 the settled offset is the
  same with up = down and with up 7 % low (-1.35 / -1.30 ps over comparisons 500-600). The
  worst over all cases is 11.84 (up = down) against 11.47 ps (up 7 % low). At
  ss_0p665v_125c from 70 ps (worst over N) it is 8.84 against 9.16 ps.
- C1 x 2.0 (16 pF) is the least that brings every case under 8 ps (7.62 / 7.71 ps). Bandwidth
  stays 20.1-28.7 MHz and peaking <= 0.53 dB. But the cold start's lock time rises at every
  corner: tt 2.78 -> 3.08 us, a pass made a miss of the 3.0 us row, and ss_0p665v_125c
  3.12 -> 3.31 us. Lower R1 makes the step worse for the same C1. Higher R1 adds peaking and
  did not help (R1 x1.1, C1 x2.5: 8.33 ps). No R1-C1 pair tried meets both rows. C1 is left
  at 8 pF until the cold start has the room: its own repair
  (PLACE to the computed vt, signoff/pending) may give it.

**Commands** (scratch drivers under build/, not committed, each calling the functions
named above; cells of 0ab7c17 = "before", 9131f86 = "after"):
- held currents: blockdecks `_states_deck` / `_states_sim` / `_states_read` at each corner,
  iref and vmid from `Loop(...).levels()`;
- loop bench's pump deck: `Loop(dir, corner, []).pump(code, vmid, levels)`, with the pfd
  subcircuit replaced by the old or new cell text (folded) for before / after; pulse widths
  from its pump.dat; the offset sweep with the deck's `offs` list replaced;
- model: `model.zloop.run_loop`, `model.linear.sizing_cases`, `trim_code`,
  `closed_loop_bw_peaking` on `CornerParams.load("tests/cases/C.json")` with c1 / r1 /
  icp_up / icp_dn replaced; cosimulation: `modelbench.run_model` and `modelbench.figures` on
  the same files.
