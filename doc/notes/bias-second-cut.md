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
  resistor (0.12 V). The coarse reference's diodes and OTA2 are unit instances too.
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
4. **The fine span (Kv (vhi - vlo)/f) fell at the slow hot corner** (scratch decks of
   `benches/blocks/bias_span.sp`'s kind at band 9 with tt's spreads, the conditions'
   models, temperature and supply): In alone with an 18 uA standing share and Rin 1 kohm,
   11.1 % at ss_0p665v_125c and 37.7 % at ff_0p735v_m40c; a complementary In - Ip with a
   ~140 uA standing share, 7.4 % and 31.3 %; In alone with a 48 uA standing share, 8.9 %
   and 32.0 %. The ring's own gain on its current falls at the slow hot corner (it is less
   starved there) and every standing microamp dilutes the fine current. The model bench
   on those cells trimmed code 31 (clamped) at ss_0p665v_125c. Fix (038cd91): In alone on
   64 fins through 0.7 kohm with a ~23 uA standing share: 15.2-34.0 % over the five
   corners' own spreads at band 9 (`bias_span.sp`), the fine devices carrying 26-39 % of
   the ring's current at vmid (34 % at tt).
5. **A restart short on ring_en stepped the coarse gates at every restart** (the loop bench
   on a clone of 038cd91, runs U2: ff_0p735v_125c missed lock by 35.28 ps, model agreement
   60.87 %; the deck's phase error moved to -35 ps at 60 ns while the model's stayed near
   +5 ps). At the DC operating point the short is open and the coarse gates sit below
   their diodes by the gate leakage times 50 kohm; the restart short closes when the
   deck's ring_en rises and steps them to the diodes' level, a ~0.1 % frequency step at
   the hot corners. Fix (62769cc): no restart short. The same loop bench on a clone
   with only the restart short taken out (ff_0p735v_125c): lock 7.35 ps, model agreement
   2.20 %, fits -2.1 / -5.0 %. ring_en stays a port of the bias, not used inside, so that
   the top and the benches keep their wiring; it goes at the next port change.
   **Not fixed by that:** without the short, the charge that the ring's start leaves on
   the coarse gates sits on the 0.75 us filter; in the CI run of 0ed4d36 the whole deck
   at tt then drifts to +23 ps and still carries 17 ps at 150 ns (the model 2.6 ps):
   lock_typical 23.44 ps, model_agreement 23.45 %; lock_corners 10.18 ps at
   ss_0p665v_125c and 26.36 ps at ss_0p665v_m40c (15.90 ps on the clone without the short,
   20.26 ps with it). With the short tt read 5.79 ps. Both the kick and the leakage step are
   ~0.1 % of the ring's frequency with a 0.75 us tail. Open; the ways on: the bias + vco
   restart deck's offset into the model and into the loop bench's preset (P3), a filter
   whose leakage drop and kick are both small (a smaller resistor and a larger capacitor,
   at the cost of the start), or a restart short that ends on the unshorted level.
   **Later found (doc/notes/loop-rshunt-leak.md):** the tt and ss_0p665v_m40c misses were
   not the coarse gates. Those whole decks had solved their operating point only with the
   0.1 Gohm shunts, which drew ~70 nA from the vt net (a ~15 ps static offset); a rerun
   of the tt deck with more nodes saved shows the coarse gates moving by 5-13 uV over the
   judged window and the ring on the model's f(vt) within 0.006 %. With the bench
   returning to 1 Gohm from the 0.1 Gohm point, the loop bench on the cells of 62769cc
   reads 6.66 ps at tt (model agreement 2.32 %) and 6.45 ps at ss_0p665v_m40c; the
   ss_0p665v_125c deck had 1 Gohm throughout and stays at 10.18 ps, as its model (11.77).
6. **One trip seed's vtok never falls at the hot corners** (the drift bench, 30 seeds of
   the trips: on the clone of 038cd91 with the comparators' loads in units, seed 19 at
   ss_0p665v_125c and seed 6 at ff_0p735v_125c; in the CI run of 0ed4d36 with the first
   cut's single 2-fin loads, seed 6 at both: 'vtok crosses vdd/2 1 times up, 0 down').
   The loads went back to the first cut's in 62769cc on the first sighting; the CI run
   shows that the first cut's comparators do it too, so the loads were not its cause.
   Open: the high-trip comparator's output stage at the hot corners under mismatch (the
   trips' sigma, 19-25 mV, is open too).
7. **Start-up speed** (scratch start-up decks at five corners): without the 27 ns kick on
   OTA2, or with a boost branch of four times the coarse current, the coarse gates settled
   no faster than with the kick alone (vbp still 3-7 mV off its level 300 ns after en at
   the slow corners); kept the kick. The model bench's cold start reads 3.11 us at
   ss_0p665v_125c and 3.14 us at ff_0p735v_125c in runs U2 (2.97 and 2.73 with the first
   cut): open.
   **Cause** (the model bench at ss_0p665v_125c on 3db7c9d, and scratch decks of its
   start-up deck's bias run): (a) OTA2's 1 pF pole, its loop crossing over at only 2.7 MHz
   there (ao2 settles over ~250 ns after the kick drove it to 0.04 V, its level 0.22 V);
   (b) the two 15 pF gates charged through the 12-fin diodes and the 16-fin start shorts,
   vbp only after vbn (~40-45 ns each, one after the other); (c) a +0.24 % plateau from
   300 ns to 3 us (startup_ratio 1.00236): the en-low holds on the filtered gates (Nd5,
   Nd7) leak 17-31 nA when off, 1-3 mV across the 50 kohm at the DC point, which the
   shorted start does not see.
   **Attempt, not merged** (a fast start on a side branch, cells at 07b9a3e: Cao2 0.1 pF,
   OTA2's loop by an ac loop break at the five corners crossing at 26-132 MHz with 92-127
   deg of phase margin; a 3 ns kick; a ~60 ns pre-charge that switches in a 4x copy of
   the coarse path on the diode nodes; 96-fin start shorts; Nd5 and Nd7 removed). The
   model bench (`ELAQON_JOBS=1 signoff sim signoff/elaqon.toml model --corner C`):
   startup_t_1pct 60 / 25 / 40 ns, startup_t_0p05pct 80 / 80 / 60 ns and cold start 2.894 /
   2.798 / 2.778 us at ss_0p665v_125c / ff_0p735v_125c / tt_0p70v_25c (the row met there;
   jitter 1.2225 ps at tt), but it stopped on an operating point at both cold corners
   ('trouble with node xb.enb': ss_0p665v_m40c in the bias_mc deck, seed 28;
   ff_0p735v_m40c in the restart deck, all three tries), where the same decks with
   3db7c9d's cells converge. Which corner fails moved with a resistor that carries no DC
   current (the pre-charge one-shot's 400 against 300 kohm): the NaN of Newton's first
   steps (bias-op-nan-ss-cold-high-supply.md; doc/notes/osc-bias-dc-ss-cold.md narrows it
   to large Newton steps in the kit's BSIM-CMG devices, which have no step limiting) has
   to be found first, not moved round by sizes. cold_start stays unmet with the cells of
   62769cc.

## Figures

The README's table holds the figures of the CI run on 0ed4d36 (cells of 62769cc, G0 830).
The runs U2 (each bench and corner by `ELAQON_JOBS=1 signoff sim signoff/elaqon.toml BENCH
--corner C` on a clone of 038cd91: the restart short and the vtok unit loads still in,
G0 912) gave, where they finished:

| figure | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c | ff_0p735v_m40c |
|---|---|---|---|---|---|
| loop phase_error_ps | 5.785 | 7.453 | 20.261 | 35.280 | 6.759 |
| loop step_error_pct | 3.55 | 20.39 | 7.99 | 60.87 | 1.55 |
| loop power_mw | 1.634 | 1.200 | 1.402 | 2.081 | 2.261 |
| model bw_mhz (N 10-14) | 25.19-28.52 | 22.56-28.51 | 22.85-29.63 | 27.84-30.04 | 26.88-28.05 |
| model bw_mc_min / max | 23.07 / 30.66 | 20.96 / 30.36 | 20.73 / 32.02 | 26.20 / 32.32 | 24.44 / 30.42 |
| model lock_us | 2.766 | 3.110 | 2.796 | 3.144 | 2.708 |
| model relock_ns | 100 | 100 | 140 | 78 | 86 |
| osc cover_lo / hi, overlap | 2.93 / 11.89, 376.7 % | 2.04 / 8.30, 182.9 % | timed out | undecided | 4.20 / 16.38, 650.8 % |
| drift margins low / high (mV) | +17.85 / -158.39 | failed (a trip seed) | failed | failed (a trip seed) | not finished |

At tt in runs U2: jitter 1.163 ps (bias 0.545), 1.192 / 1.137 ps at the trimmed code -1 /
+1, Iref sigma 3.9 % over 30 seeds (the model bench's bias_mc deck at tt on 069cb1f's
cells: 4.58-5.35 uA). The bw_mc maxima over 30 MHz led to G0 830 (D11): bandwidth scales
with G0 at a given code, so 830/912 takes 32.3 MHz to ~29.4 MHz.

The drift at tt (the drift bench above): the pairs that miss hold band 11, picked at
0.735 V, at 0.665 V (vt 0.43 V at -40 C and 0.58 V at 125 C against a high trip less three
sigma of ~0.37 V); the ring on a fixed band and a vt at the ratio vmid still moves +6 to
+8 % for +10 % of vdd (scratch `bias_span.sp` decks at tt's process: 6.74 -> 7.15 GHz at
-40 C, 6.70 -> 7.27 GHz at 125 C), against -0.5 % and +1.7 % from -40 to 125 C at 0.665
and 0.735 V. The temperature tilt holds; the supply does not: the fine current at vt a
ratio of vdd rises with vdd (~4 %), and the reference's copy ~2-7 %. Next: a fine path
referred to vmid, and the reference's copy cascoded.
