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
                       ^  | near, rst  up/dn     ^ iref, gain[4:0]      ^ hold  | vt     |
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

This release: the bias's second cut (`cells/bias.sp`, `doc/notes/bias-second-cut.md`). The
ring's coarse current comes from a self-biased MOS reference that does not follow vdd and
is tilted with temperature, and is filtered at the ring's gates after its last diodes
(212 kHz at tt); the fine current (26-39 % of the ring's at vmid) runs on separate starving
devices (`vfn`, `vfp`); Iref's reference is built of unit instances. The jitter estimate
falls from 3.90 to @JITTER@ ps at tt (the bias's share from 3.78 to @JBIAS@ ps), Iref's
sigma from 29 % to 2.8-4.1 %, and the new rows on bandwidth under the bias's mismatch are
measured at every corner. Unmet, with reasons in `signoff/pending`: @UNMET@. Not built yet:
the lock flag's and the lane clock's rows (`cold_start_flag`, `relock_clock`), the duty
and gate benches and the logic's flow.

## Results

Each figure names the run that made it and whether it comes from the transistor
schematic (ngspice on the cells, no layout) or from the sampled model (fed by block decks
of the same cells at that corner). Only `SIGNOFF PASS` from `signoff` is signed off; this
release is not: the rows marked unmet or not built stand in `signoff/pending`, with their
reasons, and CI prints that list.

Runs "T" below: `signoff sim signoff/elaqon.toml BENCH --corner C` (ELAQON_JOBS=1), each
corner on its own, 2026-12-21. The loop bench at tt_0p70v_25c, ss_0p665v_125c,
ff_0p735v_125c and ff_0p735v_m40c on a clone of 17228b4 (the preset from the whole deck's
own restart run; the vt node's capacitance counted); at ss_0p665v_m40c on a clone of
a7aa425, whose one change (a whole deck that finds no operating point from its start run
retries from the restart deck's) only that corner met. The model bench at all five corners
on a clone of 2f55961 (the same decks, and the noise decks' edge reader that takes a kick's
glitch out). The cells are the same in all. The CI run of 4d88b53 (`.ci/run` on a clean
clone, 2026-12-21, 5427 s) reprinted every loop and model figure of this table unchanged.

| row (limit) | from | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c | ff_0p735v_m40c |
|---|---|---|---|---|---|---|
| lock_typical, lock_corners: phase_error_ps (<= 10 ps) | schematic | 7.640 | 9.410 | 2.634 | 6.897 | 6.133 |
| power: power_mw (<= 20 mW; judged at tt) | schematic | 1.325 | 0.903 (not judged) | 1.120 (not judged) | 1.598 (not judged) | 1.947 (not judged) |
| spur: spur_dbc (<= -35 dBc; judged at the slow corners) | schematic | -73.3 (not judged) | -77.8 | -69.5 | -66.9 (not judged) | -63.7 (not judged) |
| model_agreement: step_error_pct (<= 20 %) | model vs schematic | 4.08 | 3.88 | 9.10 | 7.07 | 1.79 |
| model_fit_gain: fit_gain_err_pct (+-10 %) | model vs schematic | -6.18 | -8.77 | +6.20 | +8.09 | +2.50 |
| model_fit_damping: fit_damping_err_pct (+-10 %) | model vs schematic | -10.90 **unmet** | -4.60 | -2.41 | +0.66 | -3.00 |
| bandwidth: bw_mhz at N 10 / 12 / 14 (15-30 MHz) | model | 26.3 / 27.7 / 25.9 | 27.9 / 25.9 / 26.2 | 24.4 / 26.3 / 27.1 | 27.4 / 26.6 / 27.5 | 28.1 / 25.9 / 26.6 |
| peaking: peaking_db at N 10 / 12 / 14 (<= 1.5 dB) | model | 0.73 / 0.71 / 0.74 | 0.84 / 0.73 / 0.74 | 0.77 / 0.74 / 0.73 | 0.75 / 0.76 / 0.75 | 0.94 / 0.99 / 0.97 |
| cold_start: lock_us (<= 3.0 us) | model + RTL | 2.790 | 2.972 | 2.806 | 2.734 | 2.650 |
| relock: relock_ns (<= 200 ns) | model + RTL | 86 | 58 | 120 | 44 | 78 |
| jitter: jitter_ps (<= 4.0 ps, tt) | model, estimate | 3.90 | - | - | - | - |
| fom (stretch): fom_db (<= -218 dB, tt) | model, estimate | -226.9 | - | - | - | - |
| (diagnostic) band and pump code at N 14, loop bench | schematic | 9 / 21 | 1 / 31 | 6 / 31 | 11 / 16 | 21 / 17 |
| (diagnostic) band and trimmed code at N 14, cold start | model + RTL | 9 / 21 | 1 / 31 | 6 / 31 | 11 / 15 | 21 / 17 |
| logic_failures: failures (0; RTL against the model, no transistor corner) | RTL + model | 1 **unmet** (start_rising_ring_n3 at tt) | (in the tt cell) | - | - | (in the tt cell) |
| false_lock: false_locks (0) | RTL + model | 0 | (in the tt cell) | - | - | (in the tt cell) |

Range and overlap (`osc`, schematic, the real bias, div2 and outbuf inputs): the osc bench
in the CI run of commit 08c296c (`.ci/run` on a clean clone, 2026-12-21; the same cells as
the runs T but the lf, which the osc and drift benches do not use; the CI run of ec5d022
reprinted them unchanged):

| row (limit) | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c | ff_0p735v_m40c |
|---|---|---|---|---|---|
| range_low, cover_lo_ghz (<= 5.0) | 2.915 | 1.913 | 2.524 | 3.236 | 4.497 |
| range_high, cover_hi_ghz (>= 7.0) | 11.503 | 7.875 | 10.242 | 11.838 | 16.127 |
| band_overlap, overlap_pct (>= 25) | 324.77 | 185.95 | 141.42 | 532.60 | 510.82 |

The project's drift rows (second review, case 1: a band picked at one temperature or
supply extreme of the corner's process, held at the others; `drift`, schematic), the same
CI run of 08c296c (reprinted unchanged by the CI run of ec5d022):

| row (limit) | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c | ff_0p735v_m40c |
|---|---|---|---|---|---|
| band_drift_low, drift_vt_min_v (>= 0.22) | 0.217 **unmet** | 0.169 **unmet** | 0.039 **unmet** | 0.318 | 0.221 |
| band_drift_high, drift_vt_max_v (<= 0.48) | 0.714 **unmet** | 0.761 **unmet** | 1.370 **unmet** | 0.412 | 0.664 **unmet** |

Notes on the table:
- Lock: the whole transistor loop at N 14 from preset codes (the pump code the trim rule
  gives from the bench's own band runs), a starting phase error of 60-80 ps, the largest
  reference-to-feedback offset over the last 64 of 80 comparisons. `lock_typical` is the
  tt cell; `lock_corners` every cell.
- Bandwidth and peaking: the closed loop of `model.linear` at the code and vt that the RTL's
  own cold start (cocotb against the model) trimmed and locked, at N 10 / 12 / 14.
- Cold start and relock: the RTL against the model with the worst of 30 seeds' pump pair
  (up/down mismatch worst 6.0-8.5 % over the corners), from enable (band search and trim
  included) and from standby exit after 10 us, to phase within 10 ps, held.
- Jitter and the figure of merit are estimates at tt (impulse sensitivity from charge
  kicks, device noise from `.noise`, each source through the sampled loop, 10 kHz to
  100 MHz at 7.0 GHz); the power in the figure of merit is the block decks' total at
  7.0 GHz (1.332 mW), stated as such. By source, the bias's noise dominates
  (`doc/notes/noise-bias-dominates.md`).
- The logic rows: `python3 benches/logic.py` (cocotb on Icarus, the RTL against the model
  with the parameters of tt, ss_0p665v_125c and ff_0p735v_m40c in `tests/cases/`, written
  by the runs T), run on commit 2f55961 with those files in two parts (`--corners
  tt_0p70v_25c,ss_0p665v_125c`: 61 cases; `--corners ff_0p735v_m40c`: 18 cases), one
  failure in all, listed in `signoff/pending`
  (`doc/notes/logic-start-rising-case-fast-start.md`).

Plots: `doc/plots/tuning_curves.png` (the 32 bands at typical and the band edges at the
five corners, `make plots` at 413aa7e), `doc/plots/lock_transient.png` (the transistor
loop and the model from the same start at tt, the loop bench of the runs T at 17228b4,
its title names the run) and `doc/plots/phase_noise.png` (phase noise by source at tt, the estimate's run of
005626f, named in its title; the pump and bias have changed since).

## Use

Setup, and the main job (the whole transistor loop at typical from a 60-80 ps starting
phase error, locked at 7.0 GHz, beside the model run from the same start, with its figures
and the lock-transient plot):

    make setup && make run

The tests (the whole signoff run, then the project's own tests with pytest):

    make test

`make test` needs `signoff`, the sign-off command installed on these machines; the
project does not carry, wrap or change it. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list (`signoff/pending`), which CI prints. It also needs ngspice 45 and the ASAP7
kit under `$PDK_ROOT`, Icarus Verilog and Verilator; `.ci/run` installs what is missing and
the Python packages of `requirements.txt`, runs `make test` and prints `signoff/pending`.
Signoff runs every bench and corner at once; the loop bench is the long pole (in the
runs T its judged transient took 1,936 s at tt on a shared machine, 2,597 s with its
block decks).

## Where things are

| path | what |
|---|---|
| `cells/` | one block a file, hand-written ngspice subcircuits; `cells/elaqon_pll.sp` wires them |
| `rtl/` | the control logic, synthesisable SystemVerilog, one module a file (`doc/logic.md`: rules and register map) |
| `model/` | the sampled z-domain loop (`zloop.py`), the linear loop (`linear.py`), the parameter contract (`params.py`), measurement (`measure.py`) and the jitter estimate (`jitter.py`); `doc/model.md` |
| `benches/osc.py`, `benches/pll.py`, `benches/loop.py`, `benches/logic.py` | the signoff command benches: tuning curves and drift; the model bench (block decks, then the model with the RTL) and the whole loop; the logic against the model |
| `benches/lib/` | the block decks (`blockdecks.py`), the model bench's glue (`modelbench.py`), the noise decks (`noise.py`), the cocotb harness (`cosim.py`), ngspice running (`spice.py`, `rundeck.py`) |
| `benches/blocks/` | each block's own plain bench deck (`python3 benches/lib/rundeck.py DECK --corner C --cells a,b`) |
| `behav/` | behavioural blocks with the same ports: the loop's reference (`make behav`) |
| `tests/` | pytest: model, measurement, decks' parsing, cells' rules, the logic (`tests/logic/`), the logic bench's parameter files (`tests/cases/`, generated) and the planted faults (`tests/faults/`) |
| `signoff/` | the locked limits (copy), the configuration, the pending list |
| `doc/interfaces.md` | ports, conventions and the numbers that tie the blocks together |
| `doc/design_review.rst` | every review finding, its severity, its fix and the test or run that covers it |
| `doc/notes/` | one note for each design failure met, with its cause and fix |
