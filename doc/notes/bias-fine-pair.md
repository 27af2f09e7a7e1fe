# bias: the fine current as a share of the coarse current (a pair against vmid)

**Status: in the cells** since commit a0864ba (`cells/bias.sp`, section 'fine current'),
with the trim's G0 re-centred on it and, since, the pump's gain code widened to 6 bits
(`doc/notes/cp-six-bit-gain.md`), since the spread it leaves (2.32:1) is past what codes
16-31 hold. The runs below name their commits: first on a copy of the cells of bb2c80a,
then in two whole clean-clone CI runs (c95ea24 with G0 830, a0864ba with G0 770).

## The failure

The second-cut bias's fine current was absolute: a standing share of the coarse current
(Nst on the filtered vbn) plus In = (vt - Vgs)/Rin from one degenerated nmos (Nfn_00..15,
Rin 0.7 kohm), into the 24-fin vfp diode (copied into vfn), which the ring copies 4:1.
Over the corners the fine span Kv (vhi - vlo)/f at the 7 GHz band ran 10.7-27.7 % (2.6:1)
and the gain trim's ideal code 11.2-30.6 (2.73:1), past the 1.94:1 that the pump codes
16-31 hold; at ss_0p665v_125c N 14 the code sat 0.4 LSB under its ceiling (the CI run of
a87cedf, README). In's Vgs is referred to vss while the window (vlo, vhi, the vtok trips)
is a ratio of vdd, so the fine current at vt = vdd/2 also rose ~27 % from 0.665 to
0.735 V, a large part of the drift rows' supply term.

## Cause, measured

Two terms make the span's spread, and the old transconductor owned only the first:

1. The fine current's swing did not follow the ring's current: In's slope is 1/(Rin +
   1/gm), absolute, against a coarse current tilted over temperature.
2. The ring's own gain on its current, d ln f / d ln I, at the band each corner uses for
   7 GHz: the same share of the ring's current moves f about half as much at
   ss_0p665v_125c (band 2-3, near the top of its range, the inverters slow) as at
   ff_0p735v_m40c (band 17-20, heavily loaded). Scratch runs of
   `benches/blocks/bias_span.sp` (band 9) with the new pair: the bias's supply current
   moves by the vt side's swing, 127 uA over the window at ss_0p665v_125c and 221 uA at
   ff_0p735v_m40c, 50 % and 49 % of the ring's mean supply current after the 4:1 copy,
   while the spans are 15.0 and 31.1 %: an exponent of ~0.3 against ~0.6
   (`bias-fine-gain-low-at-ss-hot.md` saw the same, I^0.3 against I^0.5 at tt).

A share of the coarse current removes term 1 and the supply term; term 2 is the ring's
and no share of any current removes it.

## The design

`cells/bias.sp`, section 'fine current' (the comments beside the devices give the sizes'
reasons):

- An nmos pair of unit instances, 16 x 4 fins a side (the vt side the same 64 fins on vt
  as before, so the vt node's load is unchanged): the vt side's drain feeds the vfp diode
  (vt up, the fine current up: Kv keeps its sign), the vmid side's drain goes to vdd. Its
  other gate is the ladder's vmid tap t35 through 20 kohm x 5 pF (1.6 MHz), so that the
  ladder's noise, inside the loop, stays under the loop's band.
- Split tails: two 16-fin nmos on vbn (16/12 of the filtered coarse diode, 98 uA each at
  tt), one per source, with Rdg 1 kohm between the sources. No tail current flows in Rdg at
  balance, so the tails keep 0.08-0.19 V of Vds at vmid over the corners (0.125 V at tt);
  one tail under two source resistors would sit lower by their I R (~50 mV for the same
  slope; estimated, not run). The tails' gates are on the filtered vbn, as Nst's.
- Rdg + 2/gm (~1.6-1.9 kohm) against 98 uA keeps the pair short of full steering over
  the +-0.13 V window; the fine diode carries 38 / 104 / 165 uA at vlo / vmid / vhi at tt
  (40 / 88 / 128 at ss_0p665v_125c, 40 / 130 / 216 at ff_0p735v_m40c; scratch runs of
  `bias_span.sp` at each corner's 7 GHz band with a 24-fin replica of the vfn diode). At
  vlo the vt side's tail is near triode (Vds 0.04-0.11 V), which bends the curve there.
- The standing share stays (Nst, 4 fins, ~24 uA), so the fine devices still conduct at
  vlo at every corner.
- en low: vbn at vss turns both tails off; Nfz3/Nfz4 hold the pair's sources at vss
  (the enable switch Nfe and Rin are gone).

Sized from scratch runs of `bias_span.sp` at each corner's 7 GHz band (band 10, 3, 7, 15,
20 at tt, ss_0p665v_125c, ss_0p665v_m40c, ff_0p735v_125c, ff_0p735v_m40c) over Rdg
0.3-3.6 kohm, tails 12-32 fins a side, standing share 0-4 fins, pairs of 64 and 128
fins a side. Every linear variant read a span ratio of 2.0-2.4 over the five corners
(the old cell 2.57). Only variants that also subtract a share (a pmos on vbp into vfp)
reached 1.4-1.9, and only because the fine current then falls to 0.1-2 uA at vlo (8 uA at
vmid at ss_0p665v_m40c): a dead zone that moves Kv at the lock point by 2:1 or more
against the window's average, which the trim cannot see. Not taken.

## Figures

Runs on this branch's cells (the working tree of this commit):
`nice -n 10 env ELAQON_JOBS=3 signoff sim signoff/elaqon.toml osc --corner C --out DIR`,
and `signoff sim signoff/elaqon.toml model --corner tt_0p70v_25c --out DIR`. Before: the
CI run of a87cedf (range, overlap, fine span, ideal codes: README) and the clean-clone
run of b9d7f2b (drift margins: `signoff/pending`); the fine section was the same in both.

| figure | tt_0p70v_25c before / after | ss_0p665v_125c before / after | ff_0p735v_m40c before / after | ff_0p735v_125c before / after |
|---|---|---|---|---|
| cover_lo_ghz (<= 5) | 2.943 / 2.767 | 2.078 / 1.968 | 4.211 / 3.909 | 3.811 / 3.444 |
| cover_hi_ghz (>= 7) | 11.877 / 11.251 | 8.288 / 8.044 | 16.365 / 14.970 | 13.177 / 12.013 |
| overlap_pct (>= 25) | 367.7 / 356.6 | 145.4 / 178.6 | 644.8 / 553.7 | 450.1 / 420.3 |
| fine_span_pct (7 GHz band) | 19.5 / 19.81 | 10.7 / 11.43 | 27.7 / 26.54 | 18.8 / 19.22 |
| ideal_code_n10 / n12 / n14 | 16.3-16.8 / 16.00, 16.30, 16.11 | 27.7-30.6 / 25.12, 26.36, 28.38 | 11.2-11.7 / 12.35, 12.32, 12.38 | 17.2-17.5 / 16.76, 16.82, 16.58 |
| drift_margin_low_mv (>= 0) | +28.91 / +60.82 | +18.29 / +31.71 | -1.15 / +49.15 | -26.34 / -37.51 |
| drift_margin_high_mv (>= 0) | -135.98 / -23.94 | -179.01 / -7.28 | -86.41 / -39.21 | -31.16 / -11.38 |
| power_bias_mw / power_ring_mw (osc) | - / 0.411, 0.932 | - / 0.328, 0.644 | - / 0.538, 1.317 | - / 0.444, 1.213 |

The ideal code's spread over these four corners and the three ratios: 28.38 / 12.32 =
2.30:1 (2.73:1 before), above the 1.9:1 sought and past the 1.94:1 that codes 16-31 hold.

At ss_0p665v_125c N 14 the code now sits 2.6 LSB under its ceiling (0.4 before).

The model bench at tt_0p70v_25c (`signoff sim signoff/elaqon.toml model --corner
tt_0p70v_25c`), before (the CI run of a87cedf, README) / after:

| figure (limit) | before | after |
|---|---|---|
| bw_mhz N 10 / 12 / 14 (15-30) | 25.6 / 25.3 / 22.2 | 26.43 / 23.28 / 26.43 |
| peaking_db, largest (<= 1.5) | 0.78 | 0.76 |
| bw_mc_min / max_mhz (15-30) | 20.3 / 27.6 | 21.29 / 28.45 |
| jitter_ps (<= 4) | 1.219 | 1.361 |
| jitter at the trimmed code -1 / +1 (<= 4) | 1.255 / 1.187 | 1.403 / 1.324 |
| by source: ring / bias / R1 / pump / pfd, ps | 0.718 / 0.582 / 0.712 / 0.266 / 0.216 | 0.721 / 0.768 / 0.773 / 0.288 / 0.233 |
| fom_db (<= -218) | -236.1 | -235.4 |
| lock_us, cold start (<= 3.0) | 2.778 | 2.886 |
| relock_ns (<= 200) | 116 | 94 |

The bias's share grows from 0.58 to 0.77 ps: its largest devices are now the vfp diode
(0.36 ps), the vt side's tail (0.26), the coarse filter's resistor (0.26), the vfn diode
(0.23) and the standing device (0.20). The fine diodes carry 104 uA at vmid against 143
before while the ring's gain per microamp of fine current is higher, and the tail's
channel noise reaches the diode unfiltered (Rdg sends ~3/4 of it into the vt side). A
larger tail and standing share at the same slope (tails of 20 fins, Rdg 1.2 kohm: 120 uA
at vmid, the same spans in the scratch runs) would lower it; not run through the model.

The fast look, `python3 benches/lib/rundeck.py benches/blocks/bias_span.sp --corner C
--cells bias,vco --fold` (band 9), before / after, span %: tt 24.33 / 24.12,
ss_0p665v_125c 14.67 / 15.03, ss_0p665v_m40c 18.79 / 18.90, ff_0p735v_125c 23.41 / 23.85,
ff_0p735v_m40c 33.92 / 31.11 (ratio 2.31 / 2.07); bias power 0.415 / 0.411 mW at tt. At
each corner's 7 GHz band (a scratch copy of the deck with the band set; not the osc
bench), before / after: 24.4 / 24.2, 13.5 / 13.8, 18.7 / 19.6, 23.9 / 23.1, 34.6 / 32.9
(ratio 2.57 / 2.38).

Not run on these cells: the osc bench at ss_0p665v_m40c; the loop bench; the model
bench away from tt. What is left of the spread, 2.3:1 over the corners run, is the ring's
own gain on its current (term 2); the remaining ways are the 6-bit gain code (design
review P1) or a ring that is less device-limited in its fast bands at the slow hot corner.
The high drift margin improves at all four corners run (S4's fine-current term) and the
low one at three, but at ff_0p735v_125c the low margin falls from -26.3 to -37.5 mV (band
11 picked at 125 C / 0.735 V, not analysed); band_drift_high stays unmet at all four.

## The whole run on the cells with cal (c95ea24)

Run: `.ci/run` on a clean clone of c95ea24 (the pair's diff applied to the cells of
c92ad5c, which hold the bias's `cal` input), `HOME=$(mktemp -d)`, started 11:50 UTC, 2,570 s,
SIGNOFF FAIL; a loop bench and pump decks of another branch shared the machine for part of
it. Against the clean-clone run of 8861c03 (the same cells without the pair), per corner
tt_0p70v_25c / ss_0p665v_125c / ss_0p665v_m40c / ff_0p735v_125c / ff_0p735v_m40c:

| figure (limit) | without the pair (8861c03) | with it (c95ea24) |
|---|---|---|
| phase_error_ps, loop (<= 10) | 6.654 / 9.727 / 6.454 / 6.638 / 5.004 | 8.534 / 7.495 / 7.467 / 7.689 / 5.606 |
| fit_damping_err_pct (+-10) | -5.58 / -3.61 / -6.66 / -4.93 / -14.83 | -3.82 / -3.06 / -2.45 / -6.24 / -12.77 |
| lock_us, cold start (<= 3.0) | 2.778 / 2.902 / 2.802 / 2.766 / 2.712 | 2.886 / 2.942 / 2.794 / 2.604 / 2.528 |
| bw_mc_max_mhz (<= 30) | 27.56 / 28.74 / 29.17 / 28.98 / 27.97 | 28.45 / 29.91 / **30.74** / 29.64 / 28.48 |
| bw_mc_min_mhz (>= 15) | 20.31 / 20.04 / 18.65 / 24.90 / 22.46 | 21.28 / 22.68 / 23.82 / 23.64 / 21.25 |
| ideal code at N 10 / 14 | 16.5, 16.8 / 27.9, 30.8 / 20.6, 21.2 / 17.8, 17.6 / 11.2, 11.7 | 16.0, 16.1 / 25.2, 28.5 / 19.8, 19.6 / 16.9, 17.3 / 12.3, 12.4 |
| drift_margin_low_mv (>= 0) | +24.28 / +13.46 / -77.40 / -35.53 / -6.33 | +55.27 / not measured / -91.50 / -49.29 / +42.81 |
| drift_margin_high_mv (>= 0) | -131.32 / -175.38 / -706.44 / -24.36 / -80.15 | -16.84 / not measured / -471.85 / -48.51 / -31.39 |
| jitter_ps at tt (<= 4) | 1.219 | 1.361 |

The ideal code's spread over the five corners and three ratios: 28.54 / 12.32 = 2.32:1
(2.76:1 without the pair). Failed with the pair:
- `bandwidth_mc_high` at ss_0p665v_m40c, 30.74 MHz: the lower spread moves the codes, and
  the trim's G0 (830, set for the cells without the pair) puts the worst Iref seed over
  30 MHz there; a G0 re-centred on these cells is the next step (every corner's low end
  sits at 21.3 MHz or more).
- `relock_held` gave no figure: the relock bench did not finish in its 20 minutes with
  the other branch's runs beside it (it took 1,110 s in the run of 8861c03); its time-out
  is now 45 minutes.
- ss_0p665v_125c's drift case found no start for the bias's DC at -40 C / 0.665 V (every
  try of `bias_start` failed), so the drift rows were not measured there; the osc bench
  now falls back to the sweep from the all-zero start in that case.

So the pair stays a candidate: it lowers the lock's overshoot at ss_0p665v_125c (7.50
against 9.73 ps) and the damping gap at ff_0p735v_m40c (-12.77 against -14.83 %), and
meets the low drift margin at tt and ff_0p735v_m40c, but it needs G0 re-centred and the
whole run again before it can go into the cells.

## In the cells: G0 re-centred (a0864ba)

G0 went from 830 to 770 (x 0.93), which moves every trimmed loop's gain by the same
factor: the worst seed of c95ea24 at ss_0p665v_m40c, 30.74 MHz, becomes ~28.6 and the
lowest, 21.25 at ff_0p735v_m40c, ~19.8, both inside 15-30 MHz with the bandwidths near
20-27 MHz at the nominal seeds.

Run: `.ci/run` on a clean clone of a0864ba (this pair, G0 770, the loop bench's whole
deck in 1 ps steps: `doc/notes/loop-fit-damping-step.md`), `HOME=$(mktemp -d)`, started
15:56 UTC, 3,734 s, SIGNOFF FAIL. It shared the machine with other runs (load 30-50 for
most of it), and the osc bench at ss_0p665v_125c did not finish in its 60 minutes: its
drift condition -40 C / 0.665 V found no start for the bias's DC (every try of
`bias_start` failed, as in the run of c95ea24), and the fallback sweep from the all-zero
start ran into the time-out. That condition's start now tries 10 Gohm shunts after
1 Gohm (4c08de2, `doc/notes/osc-ring-stopped-op-and-drift-start.md`); the osc bench at
ss_0p665v_125c alone on 4c08de2 (`signoff sim signoff/elaqon.toml osc --corner
ss_0p665v_125c`, 8 minutes) is the fifth column's osc figures below. Per corner
tt_0p70v_25c / ss_0p665v_125c / ss_0p665v_m40c / ff_0p735v_125c / ff_0p735v_m40c:

| figure (limit) | a0864ba (pair, G0 770, loop deck 1 ps) |
|---|---|
| phase_error_ps, loop (<= 10) | 8.581 / 7.117 / 7.934 / 7.834 / 6.558 |
| fit_damping_err_pct (+-10) | -3.68 / -3.33 / -4.17 / -5.83 / -9.30 |
| lock_us, cold start (<= 3.0) | 2.892 / 2.950 / 2.798 / 2.612 / 2.534 |
| relock_ns (<= 200) | 104 / 102 / 124 / 118 / 110 |
| bw_mc_min / max_mhz (15-30) | 19.85 / 26.63, 21.16 / 27.94, 21.24 / 29.09, 20.69 / 27.90, 19.37 / 25.87 |
| ideal code at N 10 / 12 / 14 (G0 770) | 14.8, 15.1, 14.9 / 23.4, 24.6, 26.5 / 18.4, 18.1, 18.2 / 15.6, 15.7, 16.0 / 11.5, 11.4, 11.5 |
| fine_span_pct at 7 GHz | 19.8 / 11.3 / 16.2 / 18.9 / 26.5 |
| drift_margin_low_mv (>= 0) | +55.27 / +27.19 / -91.50 / -49.29 / +42.81 |
| drift_margin_high_mv (>= 0) | -16.84 / -1.60 / -471.85 / -48.51 / -31.39 |
| jitter_ps at tt (<= 4), code -1 / +1 | 1.395, 1.442 / 1.354 |

The ideal code's spread over the five corners and three ratios is 26.48 / 11.43 = 2.32:1,
so the code went to 6 bits (`doc/notes/cp-six-bit-gain.md`).

## The start: the vmid gate's filter (open; the fix is a candidate)

**Failure.** In the clean-clone CI run of bb86676 the start-up and re-enable decks put the
ring 0.43 / 0.83 / 0.21 / 0.40 / 0.07 % off its settled frequency at the end of START
(tt_0p70v_25c, ss_0p665v_125c, ss_0p665v_m40c, ff_0p735v_125c, ff_0p735v_m40c;
`startup_err_pct`), against 0.0003-0.040 % before the pair and the aim of 0.05 %; within
0.05 % only 700 ns after en at tt, within 0.0035 % when cal's short opens.

**Cause.** The ladder is powered with en, and the pair's vmid gate t35f follows its tap
t35 through Rmg 20 kohm x Cmg 5 pF (0.1 us), which cal's short does not cover: at the end
of START (436 ns) t35f still lies ~1.3 % (~4.5 mV) under the tap.

**Fix, a candidate** (commit 9680126, not in this release's cells): a short across Rmg on
sh/shb, as across the coarse filters, in `cells/bias.sp` after Cmg:

    Nsh5 t35 sh t35f vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}
    Nsh6 t35 shb t35f vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,vt_sigma,1)}

With cal low the switch sees no voltage across it, and Rmg with Cmg filters the ladder's
noise as before. Its clean-clone CI run (started 19:41 UTC) had not ended when this was
written; its model benches read at the end of START +0.0026 % (tt), +0.0557 %
(ss_0p665v_125c), +0.0043 % (ff_0p735v_125c), +0.0032 % (ff_0p735v_m40c), and cold start
2.700 / 2.848 / 2.682 / 2.626 us at those corners. It goes in with a whole run that ends,
with tests/cases generated again from its cells.
