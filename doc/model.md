# Elaqon's sampled loop model

Python (numpy, scipy, control) under `model/`. It carries the rows that the specification
judges on the model (bandwidth, peaking, relock, cold start, jitter) and is the plant that
the logic's cosimulation runs against. Every number it uses comes from one corner's
parameter file, written by the model bench from its own block decks.

| file | what |
|---|---|
| `model/params.py` | `CornerParams`: the corner's measured parameters, saved as JSON, loaded strictly (`ParamError` on a missing, unknown or garbled field, or a band curve that does not rise with vt); `synthetic()`, a made-up set for the model's own tests |
| `model/zloop.py` | `Plant`, the sampled plant stepped once a reference period (contract B); `run_loop()`, the loop alone from the transistor deck's start (N1) |
| `model/linear.py` | the z-domain open loop and its closed-loop bandwidth, peaking and noise transfers (contract E); the gain-trim rule; the loop-sizing sweep (`python3 -m model.linear`) |
| `model/measure.py` | crossings, edge offsets, frequency, spur, duty, settling time, the worst of a set, rms phase and jitter from a phase-noise spectrum |
| `model/jitter.py` | the jitter estimate (the noise helper's) |

## The plant (`model/zloop.py`)

`Plant(p, mismatch="worst"|"nominal", seed=1).step(pins, ref=True) -> CycleOut` advances
one reference period T = 1/fref with the logic's pins held. Inside the period it runs from
event to event (the reference edge, the pins' change, fb edges, the pfd's reset, the
falling reference edge) and is exact between them:

- **Filter.** The pump's current i drives the vt node of R1-C1-C2 (C2 at vt, R1 in series
  with C1). C2 is the vt node's whole capacitance: lf's C2 plus the node's own drains and
  wires, c_vt (~25 fF at tt), which the benches measure with a known charge put into vt
  (benches/lib/blockdecks.py `kick`, benches/loop.py `pump`). With Q = C1 vc1 + C2 vt and d = vt - vc1: Q grows as i t, d relaxes with
  tau2 = R1 C1 C2/(C1 + C2) towards i tau2/C2, and vt = (Q + C1 d)/(C1 + C2). A charge into
  the vt node (the release kick `q_kick`, the pair's gate charge `q_pair` at each reset)
  lands on C2. Force (the switch across R1 closed): vt and vc1 both go to vf with
  `tau_force`; the pump is then off. Hold: the pump path is open and the held node takes
  `i_leak`.
- **Ring.** f = f_band(band, vr) x r(t - t_en) x (1 + freq_offset): a monotone cubic (PCHIP)
  through each band's points on `vt_grid`, straight with its end slopes beyond; r the
  start-up ratio after `en` (the bias + vco start-up deck, N3, run to 5 us with the
  bias's `cal` high to the logic's end of PLACE, 2.324 us, then low, so that the step
  where the coarse filters' short opens is in it): the ring's
  frequency on the bias's gates at each sample over its frequency at the bias's settled
  DC operating point, not over its last sample, so that a slow filter tail stays in; 1
  after the last sample. The logic's `cal` pin is carried in `Pins` but not read: the
  deck times it as the logic does. vr is the level the ring follows: vt through the bias's fine
  path (its vt transconductor on the fine starving gates vfn and vfp),
  a first-order lag of `tau_ring` (measured by the model bench's ringlag deck and the loop
  bench's band run, vt stepped by 20 mV):

      tau_ring dvr/dt = vt - vr.

  Over a piece between events vt(t) = A + B t + C exp(-t/tx) (the filter with the pump's
  current i: A = (Q0 + C1 i tau2/C2)/(C1 + C2), B = i/(C1 + C2), C = C1 (d0 - i tau2/C2)/(C1 +
  C2), tx = tau2; force: A = vf, B = 0, C = vt0 - vf, tx = tau_force), so vr is exact:

      vr(t) = A (1 - e) + B (t - tau_ring (1 - e)) + C tx/(tx - tau_ring) (exp(-t/tx) - e)
              + vr0 e,   e = exp(-t/tau_ring)

  (C t/tau_ring e when tx = tau_ring; vr = vt when tau_ring = 0). A charge into the vt node
  steps vt, not vr. The ring's phase is the integral of f (3-point Gauss-Legendre on pieces
  of at most T/4, over the exact vr(t)).
- **Divider.** Preset while `div_arm` is low. Released on the first ring edge after
  `div_arm` rises (edge 0), or at the ring's start if it is stopped; an fb edge `t_div`
  after the ring's phase has gone N cycles on. A ring started with the divider armed gives
  its first fb edge N/f + `t_restart` after ring_en rises (cold), or N/f + `e_restart` after
  its reference edge (standby exit: the ring has run since en rose). fb is a pulse one
  div2 period wide (`cells/div567.sp`): it falls `t_div` after the ring's phase has gone
  FB_HIGH = 2 cycles on from the crossing that raised it, and at once where a preset
  finds it high; `step()` returns the falls as `fb_falls` beside `fb_edges` (the logic
  counts both edges, P2). `step(pins, late=...)` takes pump_en, pfd_rst and hold as the
  logic launches them from the falling reference edge, applied T_PIN after it.
- **PFD and pump.** The reference edge sets up, the fb edge sets dn; both set, they clear
  `t_reset` later with both currents on meanwhile; `pfd_rst` clears and holds them. The
  comparison is the pair that clears: `phase_err = t_dn - t_up`, `near = |phase_err| <
  near_window`. Currents: `icp_up[gain]`, `icp_dn[gain]` (nominal), or their mean times
  (1 +- mismatch_worst/2) (worst). No current while `pump_en` is low, `hold` or `force` is
  high, or `en` is low.
- **vtok** = en and vtok_lo < vt < vtok_hi at the falling reference edge.

Pins take effect `Plant.T_PIN` = 50 ps after the reference edge (the logic's clock to
output), so the reference edge that starts a period still sees the previous period's pins:
a pfd released with a period's pins first compares at the next reference edge.

`inject(stall_pump=, freq_offset=, vtok=, drop_fb=)` are the logic bench's fault hooks
(contract B). `stall_pump` removes the pump's charge; vt and vc1 still share through R1.

`run_loop(p, code, band, n, vt0, phase0, cycles, mismatch="nominal", kick=True, f0=None)`
is the loop alone from the whole transistor deck's start (N1): filter settled at vt0, the
ring running in `band` (scaled so that f(vt0) = f0 when the deck's measured frequency is
given), the pump at `code`, pfd_rst, pump_en and hold released together one period before
the first comparison (with `q_kick` when `kick`), and the first fb edge `phase0` after the
first comparison's reference edge at t = 0. It returns arrays `t`, `phase_err` (NaN where
none), `vt` and `f_ring`, one a comparison.

## The linear loop (`model/linear.py`)

In time-error form, e[k] = fb edge - reference edge. The pump turns e into a charge Icp e;
the filter answers a charge q with vt(t) = q (a + b exp(-t/tau2)), a = 1/(C1 + C2),
b = C1/(C2 (C1 + C2)); the ring follows vt with its lag tau_r (`tau_ring`, vr = vt/(1 +
s tau_r)) and moves the divided edge by (Kv T/N) times the integral of vr:

    g(t) = K0 (a t + c0 + c2 exp(-t/tau2) + cr exp(-t/tau_r)),
    c0 = b tau2 - a tau_r,  c2 = -b tau2^2/(tau2 - tau_r),  cr = a tau_r + b tau2 tau_r/(tau2 - tau_r).

The open loop is the impulse-invariant (modified, for a delay d = `t_delay`) z-transform of
g sampled at the next comparisons:

    L(z) = K0 [ a T z/(z-1)^2 + (c0 - a d)/(z-1) + c2 exp(d/tau2) p/(z-p)
                + cr exp(d/tau_r) pr/(z-pr) ],
    K0 = Kv Icp T/N,  p = exp(-T/tau2),  pr = exp(-T/tau_r),

and H = L/(1 + L). With tau_r = 0 the last term drops and c0 = b tau2, c2 = -b tau2: the loop
without the lag. In the continuous limit (C2 -> 0, fref large) L -> Icp Kv (R1 + 1/(s C1))/
(N s (1 + s tau_r)). The loop's delay is the divider's t_div: the fb edge reports the ring's
phase t_div late, as the plant has it (`loop_point(p, band, vt, code, n)` builds the
LoopPoint of a corner's parameters with it: Icp the mean of the code's up and down
currents, Kv the local slope of the band curve at vt, and the corner's tau_ring).
`closed_loop_bw_peaking(lp)` gives the -3 dB point of |H| and its peak; `noise_transfer(lp,
f)` gives |H|^2 from the ring's phase (1/(1 + L)), the pump's noise current and a noise
voltage in series with R1 (both through the lag 1/(1 + s tau_r) to the ring) and the
reference's phase (N^2 L/(1 + L)) to the output phase, with the loop's correction taken as 1/(1 + L(exp(j 2 pi f T))) below
fref/2. The trim rule: count(v) = floor(W f(band, v)/(N fref)) and code =
round(G0/(count_hi - count_lo)), clamped 1..63, the pump's 6-bit gain (`trim_code`).

Bandwidth under the bias's mismatch (design review D2; rows `bandwidth_mc_low`,
`bandwidth_mc_high`): the trim measures Kv and divides it out, but not Iref, and the pump's
current is gain x Iref/10, so a mismatch draw moves the loop gain with its Iref. The model
bench's `bias_mc` deck solves the bias's DC point at vmid (iref into the pump's diode) for
the nominal circuit and mc_seeds seeds; `benches/lib/modelbench.py` `mc_figures` takes each
N's trimmed code and locked vt from the cold start, scales Icp by Iref_seed/Iref_nominal
for the lowest and the highest Iref seed, and prints the least and greatest bandwidth
(`bw_mc_min_mhz`, `bw_mc_max_mhz`) and the largest peaking over N and the two seeds. The
pump's own mirror spread (the pump deck's seeds, a separate draw) is not folded in.

The loop at the vtok window's edges (design review T1, T2; figures, no row): a drift at a
held band carries the locked loop towards a trip, where the band curve's local gain is not
the trim's average. `edge_figures` takes each N's band and trimmed code from the cold
start, and at the lock point, at each trip moved inwards by three sigma of the
comparators' offset (`trip_offsets`: the osc bench's trip seeds) and 5 mV inside each
trip, prints the band curve's secant over vt -+ 2 mV and its ratio to the trim's average
between vlo and vhi, the bandwidth and peaking with that gain, and at N 14 the relock
time from the exit's first-edge error with the worst pump seed (`relock_at`:
`run_loop` with the ring at N fref there). doc/notes/loop-gain-at-window-edges.md holds
the figures.

The plant agrees with this linear loop: a 3 ps start decays as the step response of
1/(1 + L) with t_delay = t_div and the same tau_ring to within 0.005-0.006 % of the start
when run (tau_ring 0, 250 ps and 1 ns), and 0.1 % is held by tests/test_model_zloop.py
(without the delay the two differ by 0.3 % at t_div = 60 ps and 1.5 % at 300 ps; without
the lag, by 1.3 % at 250 ps and 6 % at 1 ns).

## Tests of known answer

`python3 -m pytest -q tests/test_model_linear.py tests/test_model_zloop.py
tests/test_measure.py tests/test_params.py`: the sampled loop reduces to the hand-solved
second-order loop (C2 -> 0, fref large; zeta 0.32, 0.71 and 1.5); python-control's transfer
function equals the partial fractions; in-band noise transfers (2 pi N/Icp, N, and
2 pi N C1 w/Icp for R1); one pump pulse into R1-C1-C2 against its closed form; the worst
pair's reset charge with either sign of mismatch; droop, force, cold-start and exit first
edges; the fault hooks; the ring's lag (one tau after a vt step the frequency has gone
1 - 1/e of the way; vr against a numerical solution with the pump on and with force; the
linear loop's lag against the continuous limit, and tau_ring -> 0 against the loop without
it; `measure.step_lag` on a synthetic lagged ring, where twice or half the lag fails);
duty, settling time, the worst of a set in both orders, the phase-
noise integral of flat and power-law spectra; parameter files that must fail.

## Loop sizing

`doc/notes/loop-sizing.md`: the pump LSB, G0, W and the filter, from the sweep of
`python3 -m model.linear` over the osc bench's band curves at the corners.
