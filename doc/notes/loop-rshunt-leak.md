# loop bench: the 0.1 Gohm shunts drew ~70 nA from the vt net, a ~15 ps static offset

**Runs:** `ELAQON_JOBS=1 signoff sim signoff/elaqon.toml loop --corner tt_0p70v_25c` on the
tree of 3db7c9d (cells as in the CI run of 0ed4d36): phase_error_ps 23.44, static_offset_ps
19.87, step_error_pct 23.45, model_phase_error_ps 7.92, the same figures as that CI run.
Its restart decks and the whole loop deck ran with 0.1 Gohm shunts (`rshunt_restart_ohm =
1e+08`): with 1 Gohm Newton found no operating point from the start run's state, whose last
point leaves the coarse reference near its zero-current state (p1 36 mV, vbn 0.2 mV).
Scratch copies of that whole loop deck (rerun by hand with ngspice, one thread):

- More nodes saved: over the judged window the ring's frequency follows the model's
  f0 + Kv (vt - preset) within 0.25-0.46 MHz (0.006 %), and the coarse gates move by
  +4.5 uV (vbn) and -12.5 uV (vbp) from 2 to 160 ns; iref and OTA2's output stay within
  0.1 mV. The ring and the bias are not the cause (nor the coarse filter's kick, checked
  before with the coarse gates on ideal sources: 25.84 ps).
- A 0 V source between the pump's output and the filter: from 20 to 160 ns the pump puts
  68.5 nA more into the vt net than C2 + c_vt, R1 and C1 take, at every phase error
  (20-60, 60-100, 100-140 ns alike); the up pulses 46-52 ps against the down pulses'
  28-30 ps, so the pump runs at an 18-23 ps offset to feed that sink.
- The same deck at DC, the pump enabled without edges, vt held by its preset switch: the
  preset source gives 133 nA; the pump takes 47 nA, the bias's vt pin 3.6 nA (its own
  shunt), R1 10.8 nA into vc1 (three shunts: vc1 and the two bypass switches' internal
  nodes), and the other ~70 nA leave through the shunts of the nodes on the vt net: vt,
  cp, the hold switch's midpoint and the internal drain and source nodes of every device
  there (the kit's BSIM-CMG devices have internal nodes, and `rshunt` shunts each one).
  The lf cell alone at DC without shunts takes 0.12 nA; the bias's vt pin alone 0.36 nA
  with 1 Gohm (its shunt).

**Cause:** a convergence aid, not the circuit. The model has no such sink, so the deck
carried a ~15 ps static offset against it (68.5 nA over 15.4 uA is 8.9 ps of the 2 ns
period from the sink alone, more with the pair's own charge curve). The earlier estimate
(doc/notes/loop-restart-op-ss-cold.md: 2.9 nA, 0.2 ps) counted vt's own node only.

**Fix (benches/loop.py):** where a deck solves only with 0.1 Gohm, its operating point at
0.1 Gohm is written (deck NAME_op) and the deck runs again with 1 Gohm from that point
(NAME_1g, whose folder then takes NAME's place); the 0.1 Gohm run stands only where Newton
finds nothing with 1 Gohm from there either. The bench prints `op_retry_NAME = 2` where
it did and `rshunt_NAME_ohm` as before. Each shunt is tried from the start run's state,
then from op_from's operating point, before the next lower shunt.

**After the fix** (the same bench on the working tree of c7c3783 with this change,
`ELAQON_JOBS=1 signoff sim signoff/elaqon.toml loop --corner C`, one run each):

| corner | shunts | phase_error_ps | static_offset_ps | step_error_pct | fit gain / damping % | model_phase_error_ps |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 Gohm (restart and one band deck from their 0.1 Gohm points) | 6.656 (was 23.44) | 3.221 | 2.32 (was 23.45) | -0.94 / -5.41 | 7.839 |
| ss_0p665v_m40c | 1 Gohm (restart_preset and loop from the restart deck's point) | 6.450 (was 26.36) | 3.241 | 2.32 | +1.58 / -6.54 (was +14.87 / +11.28) | 7.523 |
| ss_0p665v_125c | 1 Gohm from the start (unchanged) | 10.180 | 5.527 | 2.90 | -3.55 / -3.34 | 11.773 |

At ss_0p665v_125c no deck needed the lower shunt and the figures are the CI run's: there
the deck and the model agree (the model's own 11.77 ps), and the miss of lock_corners is
the loop's slow tail at the clamped pump code 31, not the bench.

The CI run of a87cedf (the README's results) reprints these: 6.656 / 10.180 / 6.450 /
7.660 / 5.003 ps and step errors 2.32 / 2.90 / 2.32 / 2.18 / 2.82 % at tt /
ss_0p665v_125c / ss_0p665v_m40c / ff_0p735v_125c / ff_0p735v_m40c.
