# bias: the coarse filters' short timed by the logic (`cal`), the power-down holds on the diode side

**Status: in the cells.** The change below was first merged in 3dbac97 and taken out again
in daa747e: in the clean-clone CI run of 48f8943 the osc bench at ss_0p665v_m40c stopped
at the real-load deck's first operating point ("initial timepoint: trouble with node
vbn"), and at three drift conditions (-40 C at tt and at ss_0p665v_125c) the bias's DC
needed the retry ladder for minutes, so that run was neither green nor under an hour. In
the same run, beside those: the whole loop at ss_0p665v_125c settled within 9.727 ps
(10.199 without the change), cold start 2.71-2.90 us at the five corners (model bench), and
the re-enable within 0.04 % of the settled ring at the end of START. Neither failure was
the bias's: the real-load deck holds no bias, and div2's ring-stopped operating point is
ill-posed at that corner whatever the bias gives it; both are fixed in the osc bench
(`doc/notes/osc-ring-stopped-op-and-drift-start.md`), and the change is back in the cells
from 8861c03 on, as it was in 48f8943.

## Failure

The bias's start short (the switches across the coarse filter resistors Rfn, Rfp, which
let the ring's coarse gates vbn and vbp follow their diodes while the calibration counts)
was closed by a ~5 us one-shot on `en` (Rl 10 Mohm x Cl 0.7 pF into a nand). Two ways it
failed:

- **A short disable gave no short.** While en is low the one-shot's timing node recharges
  through 10 Mohm x 0.7 pF (~7 us), so a disable shorter than ~4.8 us left it below the
  nand's trip and the re-enable had no short; meanwhile the power-down holds had pulled
  the filtered gates vbn and vbp to the rails, and they came back through the two
  0.75 us filter poles in series (50 kohm x 15 pF each; vbp's diode is fed from the
  filtered vbn) while START, BAND and TRIM counted. The re-enable deck below, run on the
  bias before this change, en low for 1 us: vbn 0.107, 0.141, 0.233, 0.295 V at 0.30,
  0.44, 1, 2 us after the re-enable (settled 0.319 V), vbp 0.698, 0.692, 0.597, 0.446 V
  (settled 0.335 V); the ring at band 16 is **66.3 %** slow where the band search's first
  window opens, 65.8 % at the end of START, 18.8 % when PLACE ends and still 0.9 % at 5 us.
  (The design review's own run: edl at 0.093 V against a ~0.35 V trip after 1 us low.)
- **An ordinary start opened the short after lock.** The one-shot's 3.1-7 us over the
  corners' spreads ends after the cold start's lock (2.6-3.2 us), so the step of the gate
  leakage's I R across the filter (up to ~0.25 % at ss_0p665v_125c) landed on the locked
  loop.

Cause: the short's timing was an analogue one-shot on `en`, which neither knows when the
calibration ends nor re-arms on a short disable; and the holds sat on the filtered gates,
so every disable discharged the filter capacitors themselves.

## Fix

- `cells/bias.sp`: a new input `cal` (after `ring_en`); the four switch halves' gates are
  `sh` = cal through two small inverters and `shb` its inverse. The ~5 us one-shot (Rl,
  Cl, Nse1-4 and its nodes) is gone; the ~27 ns kick `fst` on en stays. The power-down
  holds moved from vbn, vbp to the diode nodes vbr, vbpr (Nd4, Nd6, 4 fins each; Nd5, Nd7
  removed): with cal high through a disable, the filtered gates follow their diodes to the
  rails through the short and back from them at the re-enable (~45 ns), and the holds'
  off-state leakage (17-31 nA hot, the review's lesser finding) now meets a diode's ~2
  kohm instead of the 50 kohm filter resistor.
- `rtl/seq.sv` (through `rtl/elaqon_ctrl.sv`): the output `cal`, a flop, high under reset
  and in OFF (so every disable re-arms it, whatever its length), through START, BAND, TRIM
  and PLACE, low from the edge that enters ACQUIRE. A calibration restarted without a
  disable (a ratio or override write, a failed try, a standby exit without valid codes)
  leaves it low: the ring's bias does not depend on ratio, band or codes, and a short
  closed again would step the settled gates by the leakage's I R when it reopens. Standby
  never closes it (the restart short removed for that step: `doc/notes/bias-second-cut.md`).
- The top `cells/elaqon_pll.sp` has the pin `cal` beside `ring_en`; the behavioural bias,
  every bench and deck that builds a bias or the top, the cosimulation harness and the
  documents follow. Benches from a settled or locked state drive cal low (the same circuit
  as before, whose one-shot was idle at an operating point with en high). The start-up
  deck (`benches/lib/blockdecks.py` `startup`, `benches/blocks/bias_startup.sp`) drives
  cal high from power-up to the logic's end of PLACE, 1223 reference periods (2.446 us)
  after en (`CYC_CAL_END`, from rtl/seq.sv's fixed state timing; the logic bench's cold
  starts measure the same 1223), and runs to 5 us, so that the model's cold start carries
  the step where the short opens. A sibling deck `reenable` runs the same after a 1 us
  disable from the settled bias.

## Figures

Run "model": `ELAQON_JOBS=3 python3 benches/pll.py model --corner tt_0p70v_25c` on
5247a0a (the model bench's command as signoff runs it, with 3 ngspice at a time instead of
its 4; a docstring of blockdecks.py edited in the tree, no code; a first run on the
uncommitted tree gave the same figures). Run "base": the same command on 7488707. Run
"before": the `reenable` deck of 5247a0a on the bias of 7488707 (its cal pin dropped from
the deck's text; a scratch driver around benches/lib/blockdecks.py), tt_0p70v_25c. Run
"logic": `python3 benches/logic.py` on 5247a0a (every case at tt_0p70v_25c, the corner
cases at ss_0p665v_125c and ff_0p735v_m40c on tests/cases/): 80 cases, failures 0,
false_locks 0, `cal_cycles` 1223 in every cold start at the three corners and in the
re-enable case. Run "block": benches/blocks/bias_startup.sp at tt_0p70v_25c, cells bias
and vco folded (rundeck.py's --fold), on the tree of 5247a0a before its commit.

| figure (tt_0p70v_25c) | before | after | run |
|---|---|---|---|
| re-enable after 1 us: ring error where the search's first window opens (302 ns), `reenable_err_win_pct` | -66.28 % | +0.0119 % | before; model |
| re-enable: at the end of START (436 ns), `reenable_err_pct` | -65.76 % | +0.0012 % | before; model |
| re-enable: just before the short opens (2.44 us), `reenable_err_cal_pct` | -18.81 % | +0.0006 % | before; model |
| re-enable: largest error after it (to 5 us), `reenable_step_pct` | (-0.90 % at 5 us) | -0.0062 % | before; model |
| cold start: the same four, `startup_err_*` | - | +0.0119, +0.0012, +0.0006, -0.0062 % | model |
| cold start: within 1 % / 0.05 % from | - | 160 / 250 ns | model |
| cal's fall after en, `cal_cycles` (`cal_us`) | - | 1223 (2.446 us), cold starts at N 10, 12, 14 and the re-enable | logic |
| re-enable case (en low 1.0 us after lock): cal high while en is low and to the end of PLACE, low after and through a 2 us standby; lock flag after the re-enable | - | pass; 3.316 us | logic |
| block deck: within_0p05pct_ns, su_ratio at 2440 / 3000 ns, coarse_corner_mhz, fast_start_ns | - | 302, 1.00007 / 1.00000, 0.2117, 27.0 | block |

At tt the step where the short opens is 35 uV on vbp (0.335440 to 0.335473 V over 2.5 us,
the ring's gate leakage through Rfp), -0.006 % of frequency, about the start-up segments'
resolution; the re-enable and the cold start read the same to 1e-6.

The model bench at tt, this change against the same command on 7488707 on the same
machine (run "base"; main's clean-clone CI of b9d7f2b gave 2.778 us, 116 ns, 1.219 ps):
lock_us 2.778 (2.778), relock_ns 118 (116), jitter_ps 1.2194 (1.2190), bw_mhz at N 10 /
12 / 14 25.58 / 25.26 / 22.24 (25.57 / 25.25 / 22.22). Relock is one reference period
later: with the holds off the filtered gates, their DC moved by the holds' off-state
leakage across 50 kohm (the levels deck: vbn 0.318582 to 0.318601 V, vbp 0.335481 to
0.335434 V), the bands run 100-250 ppm faster at band 10, the lock point moves from vt
0.3589 to 0.3588 V, and the ring-lag fit there from 34.3 to 40.0 ps (the same deck at a vt
0.14 mV lower; not looked into further).

The other decks that wire the new pin, at tt_0p70v_25c on 835c862: `ELAQON_JOBS=3 python3
benches/loop.py --corner tt_0p70v_25c --decks-only` (the whole top with cal low in its
restart decks) gives band 10, code 17 and the ring at 6.99999 GHz at the preset, as the CI
run's band and code; benches/blocks/bias_levels.sp, bias_span.sp (folded) and lf.sp run
(vbn, vbp at vmid 0.318602, 0.335433 V; span 24.3 %; tau_force 18.5 ns). benches/blocks/vco.sp
stops at its first operating point ("timestep too small ... xb.enb") on this change and
on 7488707 alike: not caused by this change, not fixed here.

Not run: the decks and the model at the other four corners. The step where the short opens
is largest hot (~0.25 % at ss_0p665v_125c in the design review's estimate); it now starts
with ACQUIRE, so its 0.75 us tail overlaps acquisition and the lock qualification instead
of landing on a locked loop, and the model's cold start carries it, but no corner but tt
was run. The whole-loop transient was not run.

Since: to keep CI's time, the re-enable deck now samples up to the short's opening only
(its 2.44 us point; `REENABLE_NS` in benches/lib/blockdecks.py) and prints no step: after
the opening the gates follow the start-up deck's (the same state at the end of PLACE, and
the same figures to 1e-6 at tt above), whose step the model bench prints as
`startup_step_pct`. The clean-clone CI run gives both decks at every corner (README).
