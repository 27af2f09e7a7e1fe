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
vtok's comparators of two stages (`doc/notes/bias-vtok-second-stage.md`), the coarse
filters' short timed by the logic (`cal`, high from a disable to the end of PLACE:
`doc/notes/bias-cal-short.md`), and now the fine current as a share of the coarse one (a
degenerated pair, vt against the ladder's vmid tap, steering tails on the filtered vbn:
`doc/notes/bias-fine-pair.md`) and the pump's gain code widened to 6 bits of 0.5 uA
(`cells/cp.sp`, the logic's gain 1..63 with G0 1540: `doc/notes/cp-six-bit-gain.md`). The
ring's coarse current comes from a self-biased MOS reference, tilted with temperature,
filtered at the ring's gates after its last diodes (212 kHz at tt); Iref's reference and
vtok's comparators are built of unit instances. Jitter 1.40 ps at tt (1.42 / 1.37 ps at
the trimmed code -1 / +1), Iref's sigma 2.8-4.1 %, bandwidth under the bias's mismatch
19.1-29.1 MHz, cold start 2.49-2.85 us, the whole loop within 8.61 ps at every corner and
the damping fit within 9.55 % (the loop bench's whole deck now steps at 1 ps:
`doc/notes/loop-fit-damping-step.md`). Unmet, with reasons in `signoff/pending`: the drift
rows (third attempt; the low one now met at three corners, the high one within 1.6 mV at
ss_0p665v_125c) and the lock flag's time from enable (`cold_start_flag`: 3.03-3.40 us
on the logic bench's parameter files, against 3.0 us; the both-edge count of the
calibration does not cut it with the divider's two-ring-cycle pulse, `doc/logic.md`,
Cold-start time). A
candidate built and run on one corner, not in the bench: the bandwidth rows drawing the
fine gain's spread over the seeds (`doc/notes/modelbench-bw-mc-fine-gain.md`). Built
after that run: the output gate's third, falling-edge flop (D7:
`doc/notes/outbuf-latch-retiming.md`), the duty and gate benches (`benches/duty.py`), the
planted fault that bypasses the gate's retiming, the logic's repairs and the lane's clock
after a standby exit (`relock_clock` 90-92 ns on the logic bench's parameter files; the
model bench judges it at five corners). Not built yet: the logic's flow.

## Results

Each figure names the run that made it and whether it comes from the transistor
schematic (ngspice on the cells, no layout) or from the sampled model (fed by block decks
of the same cells at that corner). Only `SIGNOFF PASS` from `signoff` is signed off; this
release is not: the rows marked unmet or not built stand in `signoff/pending`, with their
reasons, and CI prints that list.

Run "CI": `.ci/run` on a clean clone of commit bb86676 (`git clone` of the project,
`HOME=$(mktemp -d) bash .ci/run`, started 2026-12-23 18:34 UTC): SIGNOFF OPEN, 3,334 s
(spec 3,171 s, faults 148 s), pytest 188 passed. Every figure below is that run's. The
run of c802617 before it (the same cells and benches but for the pump pair deck's retry,
`doc/notes/cp-six-bit-gain.md`) printed the same figures at the four corners where its
model bench ran, and none at ss_0p665v_m40c, where a pair deck found no operating point.

| row (limit) | from | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c | ff_0p735v_m40c |
|---|---|---|---|---|---|---|
| lock_typical, lock_corners: phase_error_ps (<= 10 ps) | schematic | 8.61 | 7.01 | 7.87 | 7.80 | 6.36 |
| power: power_mw (<= 20 mW; judged at tt) | schematic | 1.532 | 1.151 (not judged) | 1.349 (not judged) | 1.935 (not judged) | 2.135 (not judged) |
| spur: spur_dbc (<= -35 dBc; judged at the slow corners) | schematic | -72.2 (not judged) | -75.8 | -70.9 | -63.6 (not judged) | -60.4 (not judged) |
| model_agreement: step_error_pct (<= 20 %) | model vs schematic | 0.81 | 0.80 | 0.62 | 2.01 | 1.52 |
| model_fit_gain: fit_gain_err_pct (+-10 %) | model vs schematic | -0.15 | -2.52 | -0.46 | -1.44 | +3.82 |
| model_fit_damping: fit_damping_err_pct (+-10 %) | model vs schematic | -3.62 | -3.46 | -3.99 | -5.82 | -9.55 |
| bandwidth: bw_mhz at N 10 / 12 / 14 (15-30 MHz) | model | 24.7 / 20.9 / 24.7 | 26.2 / 22.9 / 22.3 | 23.5 / 26.9 / 26.7 | 24.9 / 24.5 / 22.8 | 24.6 / 23.9 / 21.2 |
| peaking: peaking_db at N 10 / 12 / 14 (<= 1.5 dB) | model | 0.73 / 0.81 / 0.73 | 0.67 / 0.63 / 0.63 | 0.77 / 0.71 / 0.71 | 0.76 / 0.77 / 0.80 | 1.00 / 1.02 / 1.10 |
| bandwidth_mc_low, bandwidth_mc_high: bw_mc_min / max_mhz over 30 bias seeds (15-30 MHz) | model | 19.1 / 26.6 | 20.7 / 27.9 | 21.3 / 29.1 | 21.4 / 26.9 | 19.3 / 26.7 |
| (diagnostic) Iref sigma over 30 seeds, iref_sigma_pct | schematic | 3.92 | 3.43 | 4.12 | 2.84 | 3.85 |
| cold_start: lock_us (<= 3.0 us) | model + RTL | 2.824 | 2.848 | 2.716 | 2.546 | 2.492 |
| relock: relock_ns (<= 200 ns) | model + RTL | 44 | 50 | 46 | 28 | 58 |
| jitter: jitter_ps (<= 4.0 ps, tt) | model, estimate | 1.395 | - | - | - | - |
| jitter_code_lo, jitter_code_hi: at the trimmed code -1 / +1 (<= 4.0 ps, tt) | model, estimate | 1.418 / 1.374 | - | - | - | - |
| (by source, tt) ring / bias / R1 / pump / pfd / div / refbuf / outbuf, ps | model, estimate | see below | - | - | - | - |
| fom (stretch): fom_db (<= -218 dB, tt) | model, estimate | -235.2 | - | - | - | - |
| range_low, cover_lo_ghz (<= 5.0) | schematic | 2.767 | 1.975 | 2.417 | 3.491 | 3.909 |
| range_high, cover_hi_ghz (>= 7.0) | schematic | 11.252 | 8.061 | 10.319 | 12.111 | 14.970 |
| band_overlap, overlap_pct (>= 25) | schematic | 356.4 | 176.6 | 233.5 | 414.0 | 553.7 |
| (diagnostic) fine span Kv (vhi - vlo)/f at 7 GHz, % / the trim's ideal code at N 10-14 (G0 1540, 6 bits) | schematic | 19.8 / 29.7-30.2 | 11.3 / 46.8-53.0 | 16.2 / 36.1-36.8 | 18.9 / 31.3-32.1 | 26.5 / 22.9-23.0 |
| band_drift_low, drift_margin_low_mv (>= 0) | schematic | +55.3 | +27.2 | -91.5 **unmet** | -49.3 **unmet** | +42.8 |
| band_drift_high, drift_margin_high_mv (>= 0) | schematic | -16.8 **unmet** | -1.6 **unmet** | -471.9 **unmet** | -48.5 **unmet** | -31.4 **unmet** |
| (diagnostic) vtok trips' sigma low / high over 30 seeds, mV | schematic | 5.54 / 6.31 | 5.79 / 6.24 | 5.84 / 6.52 | 5.56 / 6.33 | 5.81 / 6.51 |
| (diagnostic) band and pump code at N 14, loop bench | schematic | 8 / 30 | 2 / 53 | 6 / 37 | 12 / 32 | 17 / 23 |
| (diagnostic) band and trimmed code at N 14, cold start | model + RTL | 8 / 30 | 2 / 53 | 6 / 36 | 12 / 31 | 17 / 22 |
| logic_failures: failures (0; RTL against the model, no transistor corner) | RTL + model | 0 | (in the tt cell) | - | - | (in the tt cell) |
| false_lock: false_locks (0) | RTL + model | 0 | (in the tt cell) | - | - | (in the tt cell) |
| relock_held: relock_ns at the corner of the most droop (<= 200 ns; the relock bench) | model + RTL | - | - | - | 30 | - |

Jitter at tt by source (the CI run, `doc/plots/phase_noise.png`): ring 0.739, bias 0.798,
R1 0.798, pump 0.260, pfd 0.226, divider 0.075, refbuf 0.055, outbuf 0.011 ps (the fine
pair's devices raise the bias's share from 0.582 ps: `doc/notes/bias-fine-pair.md`). The
first cut's estimate was 3.90 ps, the bias 3.78 ps of it.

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
  divides out Kv, not Iref). G0 is 1540 with the 6-bit code of 0.5 uA (770 at 1.0 uA; 830
  with the first fine path; 912 with the first-cut bias) so that those stay inside
  15-30 MHz (D11). The rows do not yet draw the fine gain's spread over the seeds (a
  candidate: `doc/notes/modelbench-bw-mc-fine-gain.md`).
- Cold start and relock: the RTL against the model with the worst of 30 seeds' pump pair,
  from enable (band search and trim included) and from standby exit after 10 us, to phase
  within 10 ps, held. The start-up and re-enable decks (the bias and ring from power-up,
  and after a 1 us disable from the settled bias) put the ring within 0.07-0.83 % of its
  settled frequency at the end of START (`startup_err_pct`, `reenable_err_pct` in the
  model bench's log; 0.0003-0.040 % before the fine pair: its vmid gate's 20 kohm x 5 pF
  filter is not shorted by `cal`, listed in `signoff/pending` as `start_vmid_filter`) and
  within 0.0035 % when the short opens at the end of PLACE.
- Jitter and the figure of merit are estimates at tt (impulse sensitivity from charge
  kicks, device noise from `.noise`, each source through the sampled loop, 10 kHz to
  100 MHz at 7.0 GHz).
- Range and drift: the osc bench at each corner, the drift case beside its real runs; the
  drift margins against each condition's own vtok trips less three sigma of the trips over
  30 seeds, which now run on the bias's vtok cone (its DC fan-in, checked against the whole
  bias's nominal trips: `doc/notes/ci-time-over-an-hour.md`, failure 6); every drift
  condition's bias DC solved at its first try (`doc/notes/osc-ring-stopped-op-and-drift-start.md`).
- The logic rows: the logic bench on `tests/cases/` (the block decks' parameter files on
  this release's cells, generated on 9b7e65f: `tests/cases/README.md`): 92 cases,
  1 failure (start_rising_ring_n3, listed in `signoff/pending`), 0 false locks; the
  trimmed codes 22-54; the planted lock fault caught (2,413 false locks on a scratch
  copy); by hand on that tree, not a CI run (`doc/logic.md`, The logic bench's run).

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
`make signoff` starts every bench and corner at once (`signoff run -j 17`: five whole-loop
transients of ~20 minutes on one core each, five model benches, five osc benches, the
relock bench and the logic bench); the osc bench, the relock bench and the model bench
away from typical lower their own priority, so the loop transients keep their cores
(`doc/notes/ci-time-over-an-hour.md`). The planted faults on the filter's hold and force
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
