# drift rows as margins to each condition's own trips; the second-cut cells miss them (open)

## What the rows judge

`band_drift_low` and `band_drift_high` (bench `drift`, `python3 benches/osc.py --drift`)
hold the band for 7.0 GHz, picked at one of -40/125 C x 0.665/0.735 V (at the corner's
process, rspread and cspread) at that condition's own vmid, as PLACE picks, and held at
each of the other three. The vt the ring then needs is judged against the held
condition's own vtok trips (the bias alone at DC, vt swept in 1 mV steps: where vtok
crosses vdd/2; ratios of vdd, so 0.21-0.23 V and 0.45-0.50 V over the four conditions at
tt) less three sigma of the comparators' offset. That sigma is measured by the bench at
the corner: the bias alone at mc = 1 (vt_sigma a device), one run and `.option seed`
a seed over mc_seeds seeds, the same sweep.

    drift_margin_low_mv  = min over the 12 pairs of  vt - (trip_lo + 3 sigma_lo)
    drift_margin_high_mv = min over the 12 pairs of  (trip_hi - 3 sigma_hi) - vt

Both must be >= 0 mV. This is stricter than the fixed 0.22/0.48 V that the rows judged
before: the trips move with vdd (0.4515 V at the top at 0.665 V) and the comparators'
offset is taken off. `drift_vt_min_v` and `drift_vt_max_v` are still printed for the log.
A vt outside a band's three points (trip_lo, vmid, trip_hi) is extrapolated linearly
from the nearer two. The trips are found to +-0.5 mV (the comparator flips between two
sweep points).

The osc bench judges range and overlap at each corner's own trips (its bias DC), and
prints the fine span (f(vhi) - f(vlo))/f(vmid) at the 7.0 GHz band and the gain trim's
ideal code at N 10, 12 and 14 (dcount = (f(vhi) - f(vlo))/N W Tref at the band for each
N, code = G0/dcount, G0 912 and W 256 read from rtl/elaqon_ctrl.sv).

## Bench failure met on the way: the surrogate ran 0.6-1.3 % fast on the new coarse gates

**Run:** `signoff sim signoff/elaqon.toml osc --corner tt_0p70v_25c --out build/osc/tt`
with all four gates of the surrogate ring driven through 1 kohm.

**Failure:** the real-bias reruns disagreed with the surrogate by +0.55 to +1.29 % (band 9
at vmid 6.8248 GHz real, 6.8822 surrogate); the takeover bound grew to 1.27 % and the bench
stopped undecided (77 more points than MAX_POINTS).

**Cause:** the coarse gates now carry the bias's 5 pF filter capacitors (about 5 ohm at
7 GHz); through 1 kohm the surrogate's gates followed the ring's kick-back. The gates'
averages in the real run equal their DC values within 0.1 mV, so it is the gates' AC
stiffness, not their level.

**Fix:** vbn and vbp through 5 ohm, vfn and vfp through 1 kohm (the fine diodes' 1/gm).
Band 9 vmid, band 31 at trip_lo, band 0 at trip_hi and band 3 at trip_lo then agreed
within -0.05 to +0.01 % (fine gates through 300 ohm: -0.03 to -0.22 %).

## Attempts

Attempt 1 (the first cut: coarse current 7 Vx/Rb from a ladder ratio of vdd, one
starving device a side), from the rows as they were judged then (README, CI run of
08c296c; doc/notes/vco-supply-drift.md), at tt_0p70v_25c: drift vt 0.217-0.714 V against
0.22/0.48 V; range 2.915-11.503 GHz, overlap 324.77 %; no margins (the seeds' sigma was
not measured); Kv/f ~0.9 /V and a fine window of ~23 % (vco-supply-drift.md), the fine
span and ideal codes not printed by that bench.

Attempt 2 (the second-cut bias and vco: coarse current from a reference that does not
follow vdd, tilted over temperature, filtered at the ring's gates; fine devices on their
own gates; cells/bias.sp sha1 6195fc97, cells/vco.sp sha1 39a2effe, as in the work tree
on 2026-12-22 02:30-03:05 UTC over HEAD 19c6aaf, not yet committed), the osc bench of
commit 7c907a4 (the runs had all of it but one printed line, each drift condition's DC
start):

- `signoff sim signoff/elaqon.toml osc --corner tt_0p70v_25c --out build/osc/tt` (391 s):
  trips 0.2215 / 0.4785 V, vlo 0.2499, vmid 0.3498, vhi 0.4498 V; cover 2.8444-11.3219 GHz,
  overlap 323.13 % (pair 3-4), surrogate within 0.048 % of 11 real points; band 8 for
  7.0 GHz at vt 0.3286 V; kvt 6.678 GHz/V (0.935 f/V); gains on vbn 20.94, vbp -13.76,
  vfn 10.19, vfp -6.30 GHz/V; fine span (vlo to vhi) 17.98 % at 7.0 GHz (6.43 GHz/V);
  ideal code 19.28 / 19.64 / 19.42 at N 10 / 12 / 14 (bands 16, 12, 8; dcount 47.3 /
  46.4 / 47.0), widest ratio 1.019; ring 0.935 mW, bias 0.351 mW.
- `ELAQON_JOBS=1 signoff sim signoff/elaqon.toml drift --corner tt_0p70v_25c --out
  build/osc/drift_tt` (1110 s): vtok sigma 19.41 mV low, 26.03 mV high (30 seeds; seed
  means +5.8 and +3.4 mV from the nominal trips); bands picked 7 (-40 C, 0.665 V), 8
  (-40 C, 0.735 V), 8 (125 C, 0.665 V), 10 (125 C, 0.735 V); held vt 0.180-0.505 V;
  **drift_margin_low_mv -110.70** (band 7 picked at -40 C / 0.665 V, held at 125 C /
  0.735 V: vt 0.180 V against 0.2325 + 0.058 V), **drift_margin_high_mv -131.85** (band
  10 picked at 125 C / 0.735 V, held at 125 C / 0.665 V: vt 0.505 V against 0.4515 -
  0.078 V). The -40 C / 0.665 V bias DC found its operating point only with the 1 Gohm
  shunts (plain Newton and gmin stepping failed, ~4 min).

The osc bench at the other corners, the same cells as committed in 069cb1f (they differ
from the runs above by an RC on the reference amplifier's input, no DC change; tt gave the
same judged figures), `python3 benches/plot_tuning.py build/osc/tuning_curves_try.png
--jobs 2` on 9fef26e (benches/osc.py of f33f5bd), 2026-12-22:

| corner | trips (V) | cover (GHz) | overlap | band, vt at 7 GHz | Kv/f (/V) | fine span | ideal code N 10 / 12 / 14 (ratio) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.2215 / 0.4785 | 2.844-11.322 | 323.13 % | 8, 0.3286 V | 0.935 | 17.98 % | 19.28 / 19.64 / 19.42 (1.019) |
| ss_0p665v_125c | 0.2195 / 0.4515 | 2.066-8.165 | 124.92 % | 2, 0.2997 V | 0.520 | 9.56 % | 33.73 / 33.88 / 36.59 (1.085) |
| ff_0p735v_m40c | 0.2315 / 0.5035 | 3.888-14.965 | 563.79 % | 16, 0.3631 V | 1.287 | 26.03 % | 13.66 / 13.56 / 13.61 (1.008) |

The codes over the corners span 13.6-36.6 (2.7:1): ss_0p665v_125c asks for more than
code 31, ff_0p735v_m40c for less than 16. Two corners did not finish:
- ss_0p665v_m40c: the real run of band 3 found no operating point ("trouble with node
  xb.enb" after plain Newton, gmin stepping and five nodesets; bands 6 and 0 ran). The
  bench now tries 1 Gohm shunts last and prints `real_runs_shunted`.
- ff_0p735v_125c: band 31 at trip_lo did not settle (check 0.140 % after 2 ns, 0.109 %
  after 4 ns; band 13 0.048 % after 4 ns). A 30 ns scratch run of that deck (/tmp, not a
  bench): after the ring starts the coarse gates leave their operating point (vbp
  0.4106 to 0.4061 V over 25 ns and still moving 0.05 mV/ns, vbn 0.2841 to 0.2856 V; the
  bias alone gives 0.4103 / 0.2841 V), while the short after ring_en holds them to their
  diodes. Not isolated: a gate current of the running ring's 576 coarse fins would sit
  across the 150 kohm filter resistor once the short ends, so it needs a look on the
  cells before these figures are trusted at the hot corners.

Not attempt 2: `python3 benches/osc.py --corner ss_0p665v_m40c` on 96ab496's bench with a
bias being changed in the work tree (cells/bias.sp sha1 40608698, uncommitted, 2026-12-22
03:27 UTC; fine current In - Ip): trips 0.2085 / 0.4535 V, cover 2.693-10.517 GHz, overlap
78.02 %, band 7 at 0.2656 V, Kv/f 0.419 /V, fine span 7.77 %, ideal code 45.30 / 44.48 /
44.40 (ratio 1.020), no shunts needed (496 s).

What attempt 2 shows: against the fixed window it would still miss (0.180 and 0.505 V);
the ring now runs faster hot than cold at 0.665 V (band 7 cold, 8 hot: the tilt
overshoots) and still follows the supply (band 8 to 10 at 125 C from 0.665 to 0.735 V).
The comparators' offset alone takes 58 mV off the bottom and 78 mV off the top of a
257 mV window. A look on copies of the bias (scratch runs under /tmp, 12 seeds, not a
bench): with only the 32 input units of each comparator drawn, sigma 7.9 / 6.8 mV; with
the inputs and the single 2-fin mirror loads, 21.5 / 15.7 mV: the mirror loads (and for
the high trip the inverter after it) set most of the offset.

Fix: open; for the cells (a comparator whose loads and second stage are unit instances
or matter less, a tilt and supply term set from these pairs), then the drift bench at
five corners.

## Attempt 3: the second cut with the tilt cut to 43 % and the fine gain raised

Attempt 3a, cells of 038cd91 (the coarse reference's dVgs share 43 %, In on 64 fins
through 0.7 kohm, the vtok comparators' loads in units), `ELAQON_JOBS=1 signoff sim
signoff/elaqon.toml drift --corner C` on a clone of 038cd91 (runs U2): at tt_0p70v_25c
drift_margin_low_mv +17.85, drift_margin_high_mv -158.39; at ss_0p665v_125c and
ff_0p735v_125c the bench stopped on seed 19 / 6 of the trips ('vtok crosses vdd/2 0 times
up, 1 down' / '1 times up, 0 down'), at ss_0p665v_m40c on the bias DC.

Attempt 3b, the cells of 62769cc (the loads back to the first cut's, no restart short,
G0 830), the CI run of 0ed4d36: tt_0p70v_25c -31.46 / -177.79 mV (vtok sigma 24.95 /
20.06 mV), ff_0p735v_m40c -58.60 / -124.80 mV (24.70 / 19.11 mV); ss_0p665v_125c and
ff_0p735v_125c stopped on seed 6 ('1 times up, 0 down': that seed's vtok never falls
inside 0..vdd with the first cut's comparators too, so it is theirs, not the unit loads');
ss_0p665v_m40c stopped on the bias DC from vt = 0 V ('trouble with node xb.enb').

At tt the pairs that set the margins are the supply pairs: band 11 picked at 0.735 V and
held at 0.665 V needs vt 0.426 V at -40 C and 0.569 V at 125 C, band 9 picked at 0.665 V
and held at 125 C / 0.735 V needs 0.276 V. The temperature pairs alone keep >= 50 mV of
margin. What is left is the ring's supply gain at a vt that is a ratio of vdd
(doc/notes/bias-second-cut.md, Figures) and the trips' sigma; best figures: low +17.85 mV
(attempt 3a, tt), high -124.80 mV (attempt 3b, ff_0p735v_m40c).
