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
vtok's comparators of two stages (`doc/notes/bias-vtok-second-stage.md`) and the coarse
filters' short timed by the logic (`cal`, high from a disable to the end of PLACE:
`doc/notes/bias-cal-short.md`). The ring's coarse current comes from a self-biased MOS
reference, tilted with temperature, filtered at the ring's gates after its last diodes
(212 kHz at tt); the fine current runs on separate starving devices (`vfn`, `vfp`); Iref's
reference and vtok's comparators are built of unit instances. Jitter 1.22 ps at tt (1.25 /
1.19 ps at the trimmed code -1 / +1), Iref's sigma 2.8-4.1 %, bandwidth under the bias's
mismatch 18.7-29.2 MHz, cold start 2.71-2.90 us and the whole loop within 9.73 ps at every
corner. Unmet, with reasons in `signoff/pending`: the damping fit at ff_0p735v_m40c (its
first cause found in the loop bench's 2 ps steps: -9.90 % at 1 ps, a candidate not yet run
at every corner, `doc/notes/loop-fit-damping-step.md`), the drift rows (third attempt),
and the planted fault that drops the lock's count and vtok terms. A candidate built and
run in a whole CI run, not in the cells: the fine current as a share of the coarse one
(`doc/notes/bias-fine-pair.md`: it lowers the lock's overshoot and the code spread, but
needs the trim's G0 re-centred). Not built yet: the lock flag's and the lane clock's rows
(`cold_start_flag`, `relock_clock`), the duty and gate benches and the logic's flow.

## Results

Each figure names the run that made it and whether it comes from the transistor
schematic (ngspice on the cells, no layout) or from the sampled model (fed by block decks
of the same cells at that corner). Only `SIGNOFF PASS` from `signoff` is signed off; this
release is not: the rows marked unmet or not built stand in `signoff/pending`, with their
reasons, and CI prints that list.

Run "CI": `.ci/run` on a clean clone of commit 8861c03 (`git clone` of the project,
`HOME=$(mktemp -d) bash .ci/run`, started 2026-12-23 10:06 UTC, 2,559 s). Its verdict was
SIGNOFF FAIL for one reason alone: two rows of `signoff/pending` (lock_corners,
cold_start) were met at every corner, and signoff asks that such rows go; they went in the
next commit. Every figure below is that run's. The final check: `.ci/run` on a clean clone
of 8edcf35 (the same cells; the osc bench's fallback for a drift condition without a
start, unused in both runs, and the relock bench's longer time-out; pending without those
two rows), started 12:42 UTC: SIGNOFF OPEN, 2,346 s, pytest 182 passed; its loop, model,
osc and relock benches printed the same figures (compared line by line), but for
overlap_pct at ff_0p735v_125c, 423.08 against 423.10.

| row (limit) | from | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c | ff_0p735v_m40c |
|---|---|---|---|---|---|---|
| lock_typical, lock_corners: phase_error_ps (<= 10 ps) | schematic | 6.65 | 9.73 | 6.45 | 6.64 | 5.00 |
| power: power_mw (<= 20 mW; judged at tt) | schematic | 1.633 | 1.201 (not judged) | 1.399 (not judged) | 2.080 (not judged) | 2.260 (not judged) |
| spur: spur_dbc (<= -35 dBc; judged at the slow corners) | schematic | -65.0 (not judged) | -68.9 | -65.0 | -64.7 (not judged) | -61.8 (not judged) |
| model_agreement: step_error_pct (<= 20 %) | model vs schematic | 2.34 | 2.92 | 2.29 | 2.08 | 2.81 |
| model_fit_gain: fit_gain_err_pct (+-10 %) | model vs schematic | -0.97 | -3.91 | +1.60 | -1.50 | +4.88 |
| model_fit_damping: fit_damping_err_pct (+-10 %) | model vs schematic | -5.58 | -3.61 | -6.66 | -4.93 | -14.83 **unmet** |
| bandwidth: bw_mhz at N 10 / 12 / 14 (15-30 MHz) | model | 25.6 / 25.3 / 22.2 | 27.0 / 21.6 / 22.6 | 27.0 / 20.6 / 21.0 | 26.9 / 26.5 / 26.8 | 25.4 / 25.8 / 24.7 |
| peaking: peaking_db at N 10 / 12 / 14 (<= 1.5 dB) | model | 0.72 / 0.73 / 0.78 | 0.70 / 0.64 / 0.63 | 0.71 / 0.83 / 0.82 | 0.73 / 0.74 / 0.73 | 0.98 / 0.97 / 1.00 |
| bandwidth_mc_low, bandwidth_mc_high: bw_mc_min / max_mhz over 30 bias seeds (15-30 MHz) | model | 20.3 / 27.6 | 20.0 / 28.7 | 18.7 / 29.2 | 24.9 / 29.0 | 22.5 / 28.0 |
| (diagnostic) Iref sigma over 30 seeds, iref_sigma_pct | schematic | 3.92 | 3.43 | 4.12 | 2.84 | 3.85 |
| cold_start: lock_us (<= 3.0 us) | model + RTL | 2.778 | 2.902 | 2.802 | 2.766 | 2.712 |
| relock: relock_ns (<= 200 ns) | model + RTL | 118 | 112 | 152 | 90 | 94 |
| jitter: jitter_ps (<= 4.0 ps, tt) | model, estimate | 1.219 | - | - | - | - |
| jitter_code_lo, jitter_code_hi: at the trimmed code -1 / +1 (<= 4.0 ps, tt) | model, estimate | 1.255 / 1.187 | - | - | - | - |
| (by source, tt) ring / bias / R1 / pump / pfd / div / refbuf / outbuf, ps | model, estimate | see below | - | - | - | - |
| fom (stretch): fom_db (<= -218 dB, tt) | model, estimate | -236.1 | - | - | - | - |
| range_low, cover_lo_ghz (<= 5.0) | schematic | 2.936 | 2.066 | 2.460 | 3.876 | 4.211 |
| range_high, cover_hi_ghz (>= 7.0) | schematic | 11.882 | 8.306 | 10.484 | 13.215 | 16.374 |
| band_overlap, overlap_pct (>= 25) | schematic | 372.7 | 160.9 | 236.0 | 423.1 | 646.3 |
| (diagnostic) fine span Kv (vhi - vlo)/f at 7 GHz, % / the trim's ideal code at N 10-14 | schematic | 19.5 / 16.3-16.8 | 10.6 / 27.9-30.8 | 15.4 / 20.6-21.3 | 18.5 / 17.6-17.8 | 27.7 / 11.2-11.7 |
| band_drift_low, drift_margin_low_mv (>= 0) | schematic | +24.3 | +13.5 | -77.4 **unmet** | -35.5 **unmet** | -6.3 **unmet** |
| band_drift_high, drift_margin_high_mv (>= 0) | schematic | -131.3 **unmet** | -175.4 **unmet** | -706.4 **unmet** | -24.4 **unmet** | -80.2 **unmet** |
| (diagnostic) vtok trips' sigma low / high over 30 seeds, mV | schematic | 5.54 / 6.31 | 5.79 / 6.24 | 5.84 / 6.52 | 5.56 / 6.33 | 5.81 / 6.51 |
| (diagnostic) band and pump code at N 14, loop bench | schematic | 10 / 17 | 3 / 31 | 7 / 21 | 15 / 18 | 20 / 12 |
| (diagnostic) band and trimmed code at N 14, cold start | model + RTL | 10 / 16 | 3 / 31 | 7 / 20 | 15 / 18 | 20 / 12 |
| logic_failures: failures (0; RTL against the model, no transistor corner) | RTL + model | 0 | (in the tt cell) | - | - | (in the tt cell) |
| false_lock: false_locks (0) | RTL + model | 0 | (in the tt cell) | - | - | (in the tt cell) |
| relock_held: relock_ns at the corner of the most droop (<= 200 ns; the relock bench) | model + RTL | - | - | - | 82 | - |

Jitter at tt by source (the CI run, `doc/plots/phase_noise.png`): ring 0.718, bias 0.582,
R1 0.712, pump 0.266, pfd 0.216, divider 0.073, refbuf 0.052, outbuf 0.011 ps. The first
cut's estimate was 3.90 ps, the bias 3.78 ps of it.

Notes on the table:
- Lock: the whole transistor loop at N 14 from preset codes (the pump code the trim rule
  gives from the bench's own band runs), a starting phase error of 60-80 ps, the largest
  reference-to-feedback offset over the last 64 of 80 comparisons. At ss_0p665v_125c the
  largest is the first judged comparison (9.73 ps, then about 4 ps by the last): the
  overshoot of the loop at the top pump code 31 there; it read 10.20 ps before the bias's
  gates settled ahead of the band search (the run of daa747e, without `cal`). Where a
  whole deck solves its operating point only with 0.1 Gohm shunts, the bench runs it again
  with 1 Gohm from that point (the lower shunt drew ~70 nA from the vt net at tt, 23.44 ps
  in the CI run of 0ed4d36: `doc/notes/loop-rshunt-leak.md`).
- Bandwidth and peaking: the closed loop of `model.linear` at the code and vt that the RTL's
  own cold start (cocotb against the model) trimmed and locked, at N 10 / 12 / 14; the
  bias-seed rows scale the pump by the lowest and highest Iref of 30 seeds (the trim
  divides out Kv, not Iref). G0 is 830 (was 912) so that those stay under 30 MHz (D11).
- Cold start and relock: the RTL against the model with the worst of 30 seeds' pump pair,
  from enable (band search and trim included) and from standby exit after 10 us, to phase
  within 10 ps, held. The start-up and re-enable decks (the bias and ring from power-up,
  and after a 1 us disable from the settled bias) put the ring within 0.0003-0.040 % of
  its settled frequency at the end of START at every corner (`startup_err_pct`,
  `reenable_err_pct` in the model bench's log).
- Jitter and the figure of merit are estimates at tt (impulse sensitivity from charge
  kicks, device noise from `.noise`, each source through the sampled loop, 10 kHz to
  100 MHz at 7.0 GHz).
- Range and drift: the osc bench at each corner, the drift case beside its real runs; the
  drift margins against each condition's own vtok trips less three sigma of the trips over
  30 seeds, which now run on the bias's vtok cone (its DC fan-in, checked against the whole
  bias's nominal trips: `doc/notes/ci-time-over-an-hour.md`, failure 6); every drift
  condition's bias DC solved at its first try (`doc/notes/osc-ring-stopped-op-and-drift-start.md`).
- The logic rows: the logic bench on `tests/cases/` (the model benches' parameter files on
  this release's cells, `tests/cases/README.md`): 80 cases, 0 failures, 0 false locks.

Plots: `doc/plots/lock_transient.png` (the transistor loop and the model from the same start
at tt, redrawn by `benches/loop.py --replot` from the loop bench's folder of the CI run,
its title names the run), `doc/plots/phase_noise.png` (phase noise by source at tt, the
model bench of the CI run, named in its title) and `doc/plots/tuning_curves.png` (the
second cut's bands, `make plots` at 0a6e660, the osc bench at each corner, before vtok's
two-stage comparators; its band edges lie within 1.5 % of the CI run's, which the table
quotes).

## Use

Setup, and the main job (the whole transistor loop at typical from a 60-80 ps starting
phase error at 7.0 GHz, beside the model run from the same start, with its figures and
the lock-transient plot; in the CI run it settles to within 6.7 ps over the judged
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
| `benches/osc.py`, `benches/pll.py`, `benches/loop.py`, `benches/logic.py` | the signoff command benches: tuning curves with the drift case beside them; the model bench (block decks, then the model with the RTL), the relock check of the held-charge faults and the whole loop; the logic against the model |
| `benches/lib/` | the block decks (`blockdecks.py`), the model bench's glue (`modelbench.py`), the noise decks (`noise.py`), the cocotb harness (`cosim.py`), ngspice running (`spice.py`, `rundeck.py`) |
| `benches/blocks/` | each block's own plain bench deck (`python3 benches/lib/rundeck.py DECK --corner C --cells a,b`) |
| `behav/` | behavioural blocks with the same ports: the loop's reference (`make behav`) |
| `tests/` | pytest: model, measurement, decks' parsing, cells' rules, the logic (`tests/logic/`), the logic bench's parameter files (`tests/cases/`, generated) and the planted faults (`tests/faults/`) |
| `signoff/` | the locked limits (copy), the configuration, the pending list |
| `doc/interfaces.md` | ports, conventions and the numbers that tie the blocks together |
| `doc/design_review.rst` | every review finding, its severity, its fix and the test or run that covers it |
| `doc/notes/` | one note for each design failure met, with its cause and fix |
