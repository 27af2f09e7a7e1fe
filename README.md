# Elaqon

Elaqon is a 5.0 to 7.0 GHz clock multiplier IP for the forwarded-clock lane of a
die-to-die link: it multiplies a 500 MHz reference by 10, 12 or 14 and drives the lane
driver's input. It is an integer-N charge-pump PLL on the ASAP7 predictive FinFET kit at
0.7 V +-5 %, -40 to 125 C, whose 3-stage current-starved ring is tuned coarsely by a 5-bit
capacitor bank and finely by a low-gain control voltage. Logic at the reference rate finds
the band, trims the loop gain against the ring's measured gain, places the control voltage,
detects lock and runs standby; a sampled z-domain model, fed by block decks run at each
corner, carries the loop rows (bandwidth, peaking, relock, cold start, jitter).

```
 ref_in -[refbuf]-+-> refck ---------------------------------------------+
                  |                                                       |
                  +-> [ pfd ] ----------------> [ cp ] -----------> [ lf ] -----+--------+
                       ^  | near, rst  up/dn     ^ iref, gain[5:0]      ^ hold  | vt     |
                       |  +--> logic             |  pump_en             | force,vf       v
                       |                      [ bias ]  <----------------+----- vt  vbn,vbp (coarse,
                       |                       vf, vtok --> logic            filtered) vfn,vfp (fine)
                       | fb                                                             v
                       +--- [div567] <-ck2- [ div2 ] <-------- ck ------------------ [ vco ] band[4:0], ring_en
                  fb --> logic  ratio, div_arm                                          |
                                                          clk_out (cload) <-[outbuf]<---+  out_en
 logic (rtl/elaqon_ctrl): refck, fb, near, vtok in; en, band, gain, ratio, div_arm, ring_en,
 pump_en, pfd_rst, hold, force, fsel, out_en out; registers CTRL, BAND, STATUS, CODES
```

This release: the bias's second cut (`cells/bias.sp`, `doc/notes/bias-second-cut.md`) with
vtok's comparators of two stages, the fine current as a share of the coarse one (a
degenerated pair, vt against the ladder's vmid tap: `doc/notes/bias-fine-pair.md`), the
pump's 6-bit gain code of 0.5 uA (`doc/notes/cp-six-bit-gain.md`) and the filters' short
timed by the logic (`cal`, high from a disable to the end of PLACE), which now lies across
the vmid gate's filter too; and, new in this release, the output and the logic's repairs:
the output gate's third, falling-edge retiming flop (D7,
`doc/notes/outbuf-latch-retiming.md`) with the duty and gate benches (`benches/duty.py`,
`doc/notes/duty-gate-benches.md`) and the planted fault that bypasses the retiming; the
lane's clock after a standby exit (out_en after 32 cycles of near and vtok, D6); the
calibration counting both fb edges (P2); the band override through the search's init and
the ring run on every path into BAND (D8); vtok through two flops and standby's pins from
the falling refck edge; the slip cases from the near window's edge with a floor sweep
and a stall while locked (D10), which now catch the planted lock fault (`doc/logic.md`);
the standby exit on transistors (D9, P4: the exit deck, `benches/loop.py`'s exit mode,
`doc/notes/loop-exit-deck.md`), and the loop's bandwidth, peaking and relock printed at the
vtok window's edges (T1, T2: `doc/notes/loop-gain-at-window-edges.md`).
Unmet, with reasons in `signoff/pending`: the drift rows (third attempt), duty_high at
ff_0p735v_m40c (first attempt: 55.43 % at one seed, the ring node's own duty under
mismatch: `doc/notes/duty-high-ring-node.md`), and the lock flag's time from enable
(`cold_start_flag`: the both-edge count does not cut the calibration enough with the
divider's two-ring-cycle fb pulse; the cuts that would are cell changes,
`doc/notes/logic-both-edges-divider-duty.md`). Not built yet: the logic's flow.

## Results

Each figure names the run that made it and whether it comes from the transistor
schematic (ngspice on the cells, no layout) or from the sampled model (fed by block decks
of the same cells at that corner). Only `SIGNOFF PASS` from `signoff` is signed off; this
release is not: the rows marked unmet or not built stand in `signoff/pending`, with their
reasons, and CI prints that list.

Runs. Every figure is that of the clean-clone run of b7fc752 (`git clone` of the project,
`HOME=$(mktemp -d) bash .ci/run`, started 2026-12-24 08:04 UTC): SIGNOFF OPEN, 4,138 s in
all (spec 3,827 s with 28 of 35 items met and every miss listed, faults 291 s with 4 of 5
caught, pytest 218 passed), 496 CPU-minutes (user; 3.7 system) by `.ci/run`'s `times`.
For about its last 15 minutes, five runs of the exit bench at nice 19 (`make
exit-corners`' runs) shared the machine with it. Marked (x): those runs, one a corner by
`signoff sim` on the code of b7fc752, ended 09:52-09:59 UTC (`doc/exit_corners.md`; its
ss_0p665v_125c run reads as CI's).

| row (limit) | from | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c | ff_0p735v_m40c |
|---|---|---|---|---|---|---|
| lock_typical, lock_corners: phase_error_ps (<= 10 ps) | schematic | 8.60 | 6.98 | 7.95 | 7.81 | 6.37 |
| power: power_mw (<= 20 mW; judged at tt) | schematic | 1.538 | 1.157 (not judged) | 1.354 (not judged) | 1.943 (not judged) | 2.142 (not judged) |
| spur: spur_dbc (<= -35 dBc; judged at the slow corners) | schematic | -72.2 (not judged) | -75.7 | -70.8 | -63.6 (not judged) | -60.4 (not judged) |
| model_agreement: step_error_pct (<= 20 %) | model vs schematic | 0.84 | 0.76 | 0.64 | 1.96 | 1.52 |
| model_fit_gain: fit_gain_err_pct (+-10 %) | model vs schematic | -0.26 | -2.46 | -0.29 | -1.32 | +3.66 |
| model_fit_damping: fit_damping_err_pct (+-10 %) | model vs schematic | -3.63 | -3.43 | -4.10 | -5.82 | -9.51 |
| bandwidth: bw_mhz at N 10 / 12 / 14 (15-30 MHz) | model | 24.7 / 20.9 / 24.7 | 25.2 / 22.9 / 22.7 | 22.8 / 26.9 / 26.7 | 24.9 / 24.5 / 26.1 | 23.4 / 23.9 / 23.8 |
| peaking: peaking_db at N 10 / 12 / 14 (<= 1.5 dB) | model | 0.74 / 0.81 / 0.74 | 0.65 / 0.63 / 0.63 | 0.78 / 0.71 / 0.71 | 0.76 / 0.77 / 0.74 | 1.03 / 1.02 / 1.02 |
| bandwidth_mc_low, bandwidth_mc_high: bw_mc_min / max_mhz over 30 bias seeds (15-30 MHz) | model | 19.1 / 26.6 | 21.1 / 26.9 | 20.7 / 29.1 | 23.0 / 28.2 | 21.3 / 25.9 |
| (diagnostic) Iref sigma over 30 seeds, iref_sigma_pct | schematic | 3.92 | 3.43 | 4.12 | 2.84 | 3.85 |
| (diagnostic) the loop at the vtok window's edges, N 14: bw_mhz at the low trip + 3 sigma / the high trip - 3 sigma / 5 mV under the high trip | model | 23.0 / 13.0 / 9.3 | 28.8 / 12.1 / 8.2 | - / - / 7.7 | 29.1 / 15.6 / 12.1 | 18.1 / 14.2 / 10.8 |
| (diagnostic) the same: peaking_db 5 mV under the high trip; relock_ns at the lock point / high trip - 3 sigma / 5 mV under it | model + deck figures | 1.39; 58 / 148 / 206 | 1.16; 52 / 156 / 244 | 1.64; 48 / - / 242 | 1.20; 64 / 138 / 174 | 1.76; 72 / 128 / 164 |
| cold_start: lock_us (<= 3.0 us) | model + RTL | 2.460 | 2.730 | 2.594 | 2.508 | 2.386 |
| cold_start_flag: lock_flag_us, the worst N (N 10 / 12 / 14) (<= 3.0 us) | model + RTL | 3.166 **unmet** (3.156 / 3.128 / 3.166) | 3.374 **unmet** (3.374 / 3.154 / 3.144) | 3.290 **unmet** (3.172 / 3.266 / 3.290) | 3.220 **unmet** (3.152 / 3.124 / 3.220) | 3.132 **unmet** (3.122 / 3.132 / 3.132) |
| relock: relock_ns (<= 200 ns) | model + RTL | 44 | 50 | 46 | 26 | 28 |
| relock_clock: clock_ns, the exit to out_en high (<= 200 ns) | model + RTL | 90 | 92 | 88 | 90 | 92 |
| (diagnostic) relock_flag_ns, the exit to the lock flag | model + RTL | 792 | 794 | 790 | 792 | 794 |
| exit_edge_err: exit_edge_err_ps, the exit deck against the model from comparison 10 (<= 3 ps; judged at ss_0p665v_125c) | schematic vs model | 2.974 (x) | 2.408 | 2.175 (x) | 2.132 (x) | 2.152 (x) |
| exit_relock_err: exit_relock_err_pct (<= 20 %); (diagnostic) relock deck / model, ns | schematic vs model | 2.56; 76 / 78 (x) | 3.45; 56 / 58 | 2.33; 84 / 86 (x) | 0.00; 28 / 28 (x) | 2.38; 82 / 84 (x) |
| (diagnostic) startup_err_pct, the ring at the end of START against settled, % | schematic | +0.0026 | +0.0217 | +0.0060 | +0.0050 | +0.0027 |
| jitter: jitter_ps (<= 4.0 ps, tt) | model, estimate | 1.394 | - | - | - | - |
| jitter_code_lo, jitter_code_hi: at the trimmed code -1 / +1 (<= 4.0 ps, tt) | model, estimate | 1.417 / 1.373 | - / - | - / - | - / - | - / - |
| fom (stretch): fom_db (<= -218 dB, tt) | model, estimate | -235.2 | - | - | - | - |
| range_low, cover_lo_ghz (<= 5.0) | schematic | 2.767 | 1.975 | 2.417 | 3.491 | 3.909 |
| range_high, cover_hi_ghz (>= 7.0) | schematic | 11.251 | 8.061 | 10.318 | 12.109 | 14.968 |
| band_overlap, overlap_pct (>= 25) | schematic | 356.4 | 176.6 | 233.5 | 413.9 | 553.8 |
| band_drift_low, drift_margin_low_mv (>= 0) | schematic | +53.9 | +26.4 | -92.6 **unmet** | -50.2 **unmet** | +41.4 |
| band_drift_high, drift_margin_high_mv (>= 0) | schematic | -19.2 **unmet** | -4.8 **unmet** | -474.7 **unmet** | -51.1 **unmet** | -33.1 **unmet** |
| (diagnostic) vtok trips' sigma low / high over 30 seeds, mV | schematic | 6.02 / 7.03 | 6.11 / 7.24 | 6.24 / 7.36 | 5.88 / 7.15 | 6.31 / 7.05 |
| duty_low: min_pct over 30 seeds and the 5 / 6 / 7 GHz bands (>= 45 %) | schematic | 46.69 | 46.12 | 46.48 | 47.44 | 46.10 |
| duty_high: max_pct (<= 55 %) | schematic | 53.02 | 50.68 | 52.09 | 52.81 | 55.43 **unmet** |
| runt_width: min_width_pct, out_en at 16 phases on entry and exit (>= 40 %) | schematic | 49.4 | 47.5 | 49.0 | 49.8 | 49.4 |
| runt_swing: min_swing_pct (>= 90 %) | schematic | 102.1 | 101.7 | 102.3 | 102.0 | 102.0 |
| logic_failures: failures (0; RTL against the model, no transistor corner) | RTL + model | 0 | (in the tt cell) | - | - | (in the tt cell) |
| false_lock: false_locks (0) | RTL + model | 0 | (in the tt cell) | - | - | (in the tt cell) |
| relock_held: relock_ns at the corner of the most droop (<= 200 ns; the relock bench) | model + RTL | - | - | - | 26 | - |

Jitter at tt by source (the model bench at tt of the run above): ring 0.739, bias 0.796,
R1 0.797, pump 0.260, pfd 0.226, divider 0.075, refbuf 0.055, outbuf 0.029 ps (the
gate's third flop raises the outbuf's share from 0.011 ps); the committed plot `doc/plots/phase_noise.png` is that of bb86676's
run (ring 0.739, bias 0.798, R1 0.798, pump 0.260, pfd 0.226, divider 0.075, refbuf
0.055, outbuf 0.011 ps). The first cut's estimate was 3.90 ps, the bias 3.78 ps of it.

Notes on the table:
- Lock: the whole transistor loop at N 14 from preset codes (the pump code the trim rule
  gives from the bench's own band runs), a starting phase error of 60-80 ps, the largest
  reference-to-feedback offset over the last 64 of 80 comparisons. At ss_0p665v_125c it
  read 9.73 ps with the 5-bit code at its top, 31 (the clean-clone run of 8861c03), and
  10.20 ps before the bias's gates settled ahead of the band search (the run of daa747e);
  with the fine pair and the 6-bit code (code 53 there) 7.01 ps. The whole deck steps at
  1 ps (`doc/notes/loop-fit-damping-step.md`). Where a
  whole deck solves its operating point only with 0.1 Gohm shunts, the bench runs it again
  with 1 Gohm from that point (the lower shunt drew ~70 nA from the vt net at tt, 23.44 ps
  in the CI run of 0ed4d36: `doc/notes/loop-rshunt-leak.md`).
- Bandwidth and peaking: the closed loop of `model.linear` at the code and vt that the RTL's
  own cold start (cocotb against the model) trimmed and locked, at N 10 / 12 / 14; the
  bias-seed rows scale the pump by the lowest and highest Iref of 30 seeds (the trim
  divides out Kv, not Iref). G0 is 2695 with the both-edge trim window of 448 counts
  (1540 at 256 counts of one edge) and the 6-bit code of 0.5 uA (770 at 1.0 uA; 830
  with the first fine path; 912 with the first-cut bias) so that those stay inside
  15-30 MHz (D11). The rows do not yet draw the fine gain's spread over the seeds (a
  candidate: `doc/notes/modelbench-bw-mc-fine-gain.md`).
- Cold start and relock: the RTL against the model with the worst of 30 seeds' pump pair,
  from enable (band search and trim included) and from standby exit after 10 us, to phase
  within 10 ps, held. The start-up and re-enable decks (the bias and ring from power-up,
  and after a 1 us disable from the settled bias) put the ring within 0.07-0.83 % of its
  settled frequency at the end of START (`startup_err_pct`, `reenable_err_pct` in the
  model bench's log; 0.0003-0.040 % before the fine pair); with `cal`'s short across the
  vmid gate's 20 kohm x 5 pF filter as well, +0.0026 to +0.0217 % at the end of START and
  +0.0950 % at ss_0p665v_125c where the search's first window opens (`signoff/pending`,
  `start_vmid_filter`). Those two decks now bound their step only over the en edge's
  first 80 ns (`doc/notes/modelbench-startup-step-bound.md`, last section: ~11
  CPU-minutes a corner less, the ratios within 34 ppm of the former bound's). The lock flag (`cold_start_flag`) rises after the phase has held
  for the 384-cycle qualification, 0.65-0.77 us after it; after a standby exit out_en
  rises after 32 cycles of near and vtok (`relock_clock`), the lock flag after its whole
  qualification (`relock_flag_ns`).
- Jitter and the figure of merit are estimates at tt (impulse sensitivity from charge
  kicks, device noise from `.noise`, each source through the sampled loop, 10 kHz to
  100 MHz at 7.0 GHz).
- Range and drift: the osc bench at each corner, the drift case beside its real runs; the
  drift margins against each condition's own vtok trips less three sigma of the trips over
  30 seeds, which now run on the bias's vtok cone (its DC fan-in, checked against the whole
  bias's nominal trips: `doc/notes/ci-time-over-an-hour.md`, failure 6); every drift
  condition's bias DC solved from its shunted start, which at ss_0p665v_125c's
  -40 C / 0.665 V now needs 100 Gohm (`doc/notes/osc-ring-stopped-op-and-drift-start.md`,
  last section: without it that corner's osc bench ran past its time-out).
- The logic rows: the logic bench on `tests/cases/` (the block decks' parameter files on
  this release's cells and decks, generated on 891b264: `tests/cases/README.md`): 92
  cases, 0 failures (start_rising_ring_n3 now passes on these files), 0 false locks
  (722 s beside every other bench); the planted lock fault caught in the run's fault
  stage, as by hand on a copy (2,413 false locks; `doc/logic.md`).
- Duty and gate (`benches/duty.py`): the duty of the output over 30 seeds of vt_sigma on
  every device of vco, bias, div2's input and outbuf, no trim, at the bands for 5.0, 6.0
  and 7.0 GHz that the bench finds (the bias's DC solved a seed, its gates held on the
  ring for the short transient); out_en falling and rising at 16 phases of a 7 GHz period
  around a ring stop and restart, nominal (`doc/notes/duty-gate-benches.md`). Seeds 8 and
  4 set the duty's ends at every corner; seed 8 at 5.0 GHz at ff_0p735v_m40c misses
  duty_high (first attempt), and 4.7 of its 4.84 points come from the ring node itself
  (`doc/notes/duty-high-ring-node.md`). The planted fault on the gate's retiming is
  caught in the run's fault stage.
- Exit: the exit deck (`benches/loop.py --exit`, bench `exit`, `doc/notes/loop-exit-deck.md`):
  the whole deck locked, standby entry in the logic's pin order, a 16 ns hold with the
  ring stopped and the 10 us droop put in as charge, the exit, 80 comparisons, beside the
  model's relock from the deck's first edge after the exit. CI runs it at ss_0p665v_125c
  (the slowest model relock); `make exit-corners` at all five (`doc/exit_corners.md`).
- The window's edges (design review T1, T2; figures, no row): the model bench's
  bandwidth, peaking and relock at each corner's vtok trips less three sigma of the
  comparators (30 trip seeds on the vtok cone) and 5 mV inside them
  (`doc/notes/loop-gain-at-window-edges.md`). Relock there starts from the exit's
  first-edge error with the worst pump seed, without the standby's droop. At
  ss_0p665v_m40c the trip seeds did not run (the cone's nominal high trip 0.76 mV off
  the levels deck's shunted one, past the bench's guard), so only the points 5 mV inside are printed.
  Near the high trip the loop falls under 15 MHz at every corner and relock passes 200 ns
  5 mV under it at three (`signoff/pending`, `loop_gain_at_window_edges`).

Plots: `doc/plots/lock_transient.png` (the transistor loop and the model from the same start
at tt, redrawn by `benches/loop.py --replot` from the loop bench's folder of the CI run,
its title names the run), `doc/plots/phase_noise.png` (phase noise by source at tt, the
model bench of the CI run, named in its title) and `doc/plots/tuning_curves.png` (the bands at tt and each corner's band edges, `make plots` on the
cells of bb86676, the osc bench at each corner without its drift case; its range and overlap
figures are the table's to their printed digits).

## Use

Setup, and the main job (the whole transistor loop at typical from a 60-80 ps starting
phase error at 7.0 GHz, beside the model run from the same start, with its figures and
the lock-transient plot; in the CI run it settles to within 8.6 ps over the judged
comparisons, see Results):

    make setup && make run

The tests (the whole signoff run, then the project's own tests with pytest):

    make test

`make test` needs `signoff`, the sign-off command installed on these machines; the
project does not carry, wrap or change it. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list (`signoff/pending`), which CI prints. It also needs ngspice 45 and the ASAP7
kit under `$PDK_ROOT`, Icarus Verilog and Verilator; `.ci/run` installs what is missing and
the Python packages of `requirements.txt`, runs `make test` and prints `signoff/pending`.
`make signoff` starts every bench and corner at once (`signoff run -j 28`: five whole-loop
transients of ~40 minutes on one core each, the exit deck's of ~45, five model benches,
five osc benches, five duty and five gate benches, the relock bench and the logic bench);
the osc, duty, gate and relock benches and the model bench away from typical lower their
own priority, so the loop transients keep their cores
(`doc/notes/ci-time-over-an-hour.md`). The whole run took 4,138 s and 496 CPU-minutes in
the run above, past an hour on 8 cores (`signoff/pending`, `ci_time`); `.ci/run` prints
its CPU time. `make exit-corners` runs the exit bench at the five corners (about 40
minutes a corner on one core) and writes `doc/exit_corners.md`. The planted fault on the gate's retiming (out_en straight
to the output NAND) aims at `runt_width`. The planted faults on the filter's hold and force
paths aim at the row `relock_held`, which the relock bench (`benches/pll.py relock`)
gives at the corner of the most droop: the block decks but the bias's mismatch and
start-up decks, then the model's relock alone.

## Where things are

| path | what |
|---|---|
| `cells/` | one block a file, hand-written ngspice subcircuits; `cells/elaqon_pll.sp` wires them |
| `rtl/` | the control logic, synthesisable SystemVerilog, one module a file (`doc/logic.md`: rules and register map) |
| `model/` | the sampled z-domain loop (`zloop.py`), the linear loop (`linear.py`), the parameter contract (`params.py`), measurement (`measure.py`) and the jitter estimate (`jitter.py`); `doc/model.md` |
| `benches/osc.py`, `benches/pll.py`, `benches/loop.py`, `benches/logic.py`, `benches/duty.py` | the signoff command benches: tuning curves with the drift case beside them; the model bench (block decks, then the model with the RTL), the relock check of the held-charge faults and the whole loop; the logic against the model; the output clock's duty under mismatch and its pulses around standby entry and exit |
| `benches/lib/` | the block decks (`blockdecks.py`), the model bench's glue (`modelbench.py`), the noise decks (`noise.py`), the cocotb harness (`cosim.py`), ngspice running (`spice.py`, `rundeck.py`) |
| `benches/blocks/` | each block's own plain bench deck (`python3 benches/lib/rundeck.py DECK --corner C --cells a,b`) |
| `behav/` | behavioural blocks with the same ports: the loop's reference (`make behav`) |
| `tests/` | pytest: model, measurement, decks' parsing, cells' rules, the logic (`tests/logic/`), the logic bench's parameter files (`tests/cases/`, generated) and the planted faults (`tests/faults/`) |
| `signoff/` | the locked limits (copy), the configuration, the pending list |
| `doc/interfaces.md` | ports, conventions and the numbers that tie the blocks together |
| `doc/design_review.rst` | every review finding, its severity, its fix and the test or run that covers it |
| `doc/notes/` | one note for each design failure met, with its cause and fix |
