# bias, second cut: a quiet, matched coarse current that does not follow vdd (D1-D4, P1, P3)

The first-cut bias (`cells/bias.sp` before 069cb1f) set four rows' margins at once: the
jitter estimate (3.90 ps at tt, of which the bias 3.78 ps: `noise-bias-dominates.md`), the
spread of Iref (sigma 29 % over 10 seeds at tt: single reference devices), the drift rows
(the coarse current was 7 Vx/Rb with Vx a ratio of vdd: `vco-supply-drift.md`) and the
start-up tail (`bias-fast-start.md`). The second cut redesigns the bias and splits the
ring's starving devices. Commits: 069cb1f (first version), dc82a6e (the cells of the
README's runs U).

## The design and why

- **Noise (D1).** The coarse current (~70 % of the ring's at vmid) is filtered where it
  enters the ring: after its last diodes (vbr, vbpr: 12-fin diodes that the ring's 192-fin
  coarse devices copy 16:1), 50 kohm x 15 pF at each gate (212 kHz at tt, at most
  0.33 MHz over the corners' spreads, <= BW/50). Below the filter's pole the loop, type 2,
  takes the ring's frequency noise down as (f/fn)^4, and above it the filter does: the
  reference's, the mirrors' and the diodes' noise, and the resistor's own kT/C, stay out.
  The fine current (~30 % at vmid) must stay inside the loop, unfiltered, so it rides on
  separate 96-fin starving devices copied 4:1 from 24-fin diodes that each carry ~130 uA:
  a mirror's relative current noise is the diode's (4kT gamma gm/I^2), so a diode of a
  large current, not a small ratio as such, keeps it small. The first cut copied 35 uA
  diodes 48:1 after its only filter.
- **Matching (D2).** Iref = Vx/Rb with Vx a ladder ratio of vdd (the gain trim's ratio
  argument needs Vx, vf and the vtok trips from one ladder): OTA1's pair 32 unit instances
  a side, its load 16, the pass and the iref copy 32 each, every group on one source
  resistor (0.12 V). The coarse reference's diodes and OTA2 are unit instances too; the
  vtok comparators' mirror loads, single 2-fin devices before, are 8 units a side.
- **Supply and temperature (D3, drift attempts 2 and 3).** The coarse current comes from a
  current-mode MOS reference (OTA2 holds two branches' tops equal: diode a, 8 units, beside
  R2a; R1 in series with diode b, 64 units, beside R2b), I = dVgs/R1 + Vgs_a/R2. It takes
  its branches' current from itself, so it does not follow vdd, and the share of the
  dVgs part tilts it up with temperature, against the ring's fall at a fixed current. A
  start-up that stays (p1 sensed by a skewed inverter pulling OTA2's output down) leaves
  the circuit no zero-current operating point, beside a ~27 ns kick at en.
- **Start and restarts (D4, P3).** en rising shorts both coarse filter resistors for ~5 us
  (a 10 Mohm x 0.7 pF one-shot; 3.1-7 us over the corners' spreads): the gates follow their
  diodes with ~45 ns (1/gm x 15 pF plus the switch), so the whole calibration (START, BAND,
  TRIM, PLACE) reads a ring on settled gates. Each ring_en rise shorts them for ~0.28 us,
  so the starving gates' kick when the ring starts does not sit on the 0.75 us filter.

## Failures met, their causes and fixes

1. **A transient that failed at its first step** (069cb1f's predecessor, bias alone at
   tt_0p70v_25c, scratch deck: 'Timestep too small' at 0.05-0.07 ps, the node named moving
   from run to run). Bisected by removing sections: OTA1; then by folding one group at a
   time: the Vx side's 32 unit gates straight on the ladder tap t25. Fix: those gates reach
   t25 through 1 kohm (`Rt25g`). Unfolded, the bias + vco transient also ran ~100 times
   slower than folded (2.6 ns of 6 ns in 17 minutes against 25 s): the benches fold
   nominal decks (`spice.fold_units`), `benches/lib/rundeck.py --fold` does for block decks.
2. **No operating point for bias + vco at the cold corners** (069cb1f's bias, scratch
   decks: ff_0p735v_m40c with the ring stopped and ss_0p665v_m40c with it running; gmin
   and source stepping failed). The reference's zero-current state is a solution of its
   equations, and Newton found neither. Fix: the start-up that stays (Nsu1-Nsu4): the same
   decks then converged at all five corners with the ring stopped and running.
3. **The gates drifted ~1 mV after the short opened at ff_0p735v_125c** (a scratch
   start-up deck with 150 kohm x 5 pF: vbr settled within 200 ns, vbn fell from 0.29377 V
   at 300 ns to 0.29281 V at 1.5 us, vbp 2.3 mV): the ring's starving devices' gate
   current (~7 nA hot, these models tunnel through the gate) drops I R across the filter
   resistor, and that drop builds up with the filter's own time constant once the short
   opens. Fix: 50 kohm x 15 pF (the same pole, a third of the drop) and the start short
   held past the calibration; at a restart, the 0.28 us short covers the relock.
4. **A complementary fine path (In - Ip) cut the fine span at the slow hot corner** (scratch
   decks at band 9, tt spreads: ss_0p665v_125c 7.35 % against 11.07 % with In alone, with
   the standing current at ~140 uA): kept In alone, with a standing share of ~48 uA so that
   the fine devices still carry ~30 % of the ring's current at vmid.

## Figures

Filled from the runs below.
