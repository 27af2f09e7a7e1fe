# Elaqon

Elaqon is a 5.0 to 7.0 GHz clock multiplier IP for the forwarded-clock lane of a
die-to-die link: it multiplies a 500 MHz reference by 10, 12 or 14 and drives the lane
driver's input. It is an integer-N charge-pump PLL on the ASAP7 predictive FinFET kit at
0.7 V +-5 %, -40 to 125 C, whose 3-stage current-starved ring is tuned coarsely by a 5-bit
capacitor bank and finely by a low-gain control voltage. Logic at the reference rate will
find the band, trim the loop gain, detect lock and run standby; a sampled z-domain model
will carry the loop rows. This release is the first cut: every analog block in
hand-written transistors, the whole loop locking at 7.0 GHz at the typical corner.

```
 ref_in -[refbuf]-+-> refck (logic)        up/dn            cp_out            vt
                  |
                  +-> [ pfd ] ----------------> [ cp ] -----------> [ lf ] -----+--------+
                       ^  | near, rst            ^ iref, gain[4:0]      ^ hold  |        |
                       |  +--> logic             |                      | force,vf       v
                       |                      [ bias ]  <----------------+----- vt   vbn, vbp
                       |                       vf, vtok --> logic                       |
                       | fb                                                             v
                       +--- [div567] <-ck2- [ div2 ] <-------- ck ------------------ [ vco ] band[4:0], ring_en
                  fb --> logic  ratio, div_arm                                          |
                                                          clk_out (cload) <-[outbuf]<---+  out_en
```

## Results

Each figure names the run that made it. "signoff" is the CI run of
`signoff run signoff/elaqon.toml` (its table is left in
`build/signoff/elaqon/spec/table.md`); a row marked pending is listed, with its reason, in
`signoff/pending`.

Run of `make plots` (benches/osc.py at each corner, 2026-12-20, this commit's cells):

| row | limit | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c | ff_0p735v_m40c |
|---|---|---|---|---|---|---|
| range_low, cover_lo_ghz | <= 5.0 GHz | 2.98 | 2.07 | 2.55 | 4.14 | 4.55 |
| range_high, cover_hi_ghz | >= 7.0 GHz | 11.62 | 8.17 | 10.31 | 13.21 | 16.21 |
| band_overlap, overlap_pct | >= 25 % | 305 | 119 | 133 | 307 | 498 |

Range and overlap are judged between the vtok trips (vt 0.22 and 0.48 V), a stricter
reading than the whole fine window. Gains at the 7 GHz band, tt (same run): 5.93 GHz/V on
vt (0.83 f per volt), 21.0 GHz/V on vbn and -15.9 GHz/V on vbp; ring 0.97 mW, bias 0.16 mW.

Runs of the loop bench (`benches/loop.py`, the whole transistor deck at N 14, started
phase-aligned; 64 judged cycles after 32 settling ones):

| run | corner | band | phase_error_ps (lock_typical <= 10) | mean offset ps | power_mw (<= 20) | spur_dbc (<= -35) | sim. time |
|---|---|---|---|---|---|---|---|
| `make run` at commit 282fa42, 2026-12-20 | tt_0p70v_25c | 9 | 2.33 | +0.77 | 1.34 | -64.7 | 1,483 s, 97,744 steps |
| CI run (`.ci/run`, clean clone of 3b681b9, empty HOME), 2026-12-20 | tt_0p70v_25c | 9 | 2.33 | +0.77 | 1.34 | -64.7 | 1,278 s, 97,744 steps |
| the same CI run | ss_0p665v_125c | 2 | 6.24 | +3.56 | 0.96 | -65.6 | 1,269 s, 97,758 steps |
| the same CI run | ss_0p665v_m40c | 7 | 1.88 | +0.56 | 1.19 | -71.0 | 1,294 s, 97,755 steps |

The spur row is judged at the two slow corners and power and lock at typical (lock at the
slow corners is printed, not judged). That CI run took 1,534 s in all: every bench and
corner at once, the loop's three corners about 25 minutes each. The first cut's pfd and
pump left a static phase offset of about -10 ps, which took all but 1 ps of the lock row's
margin (8.85 ps at commit 13a02d5); the pfd's complementary outputs now cross together at
the pump, the pair's offset is -1.0 ps (`doc/notes/cp-pfd-static-offset.md`), and the
feedback edge settles to within 0.5 ps of its reference edge by the end of the run.

Not built yet, and so pending (see `signoff/pending`): jitter, figure of merit,
bandwidth, peaking, relock and cold start (model and logic), model agreement, duty
(30-seed bench), runt width and swing (gate bench), the logic's bench and flow rows, and
the four planted faults. The project's own drift rows (second review, case 1) are
unmet: the ring follows its supply about one for one at a fixed band, so a band held over
temperature and supply needs vt from 0.02 to 1.42 V (extrapolated) over the five corners'
processes, 0.16 to 0.65 V at typical (bench `drift`, the CI run above), against the
0.22-0.48 V between the vtok trips.

Plots (each names its run in its title): `doc/plots/tuning_curves.png` (the 32 bands at
typical and the band edges at the five corners, `make plots`) and
`doc/plots/lock_transient.png` (vt and each feedback edge's offset from its reference
edge, `make run`).

## Use

Setup, and the main job: the transistor loop at typical, locked at 7.0 GHz, with its
figures and the lock-transient plot:

    make setup && make run

The tests: the whole signoff run, then the project's own tests (pytest):

    make test

`make test` needs `signoff`, the sign-off command installed on these machines; the
project does not carry or change it. Its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`), which CI prints. It also needs ngspice 45 and the ASAP7 kit under
`$PDK_ROOT`; `.ci/run` installs the Python packages and runs `make test`.

## Where things are

| path | what |
|---|---|
| `cells/` | one block a file, hand-written ngspice subcircuits; `cells/elaqon_pll.sp` wires them |
| `behav/` | behavioural blocks with the same ports: the loop's reference (`make behav`) |
| `benches/osc.py`, `benches/loop.py` | the signoff command benches: tuning curves, and the whole loop at N 14 |
| `benches/blocks/` | each block's own plain bench deck (`python3 benches/lib/rundeck.py DECK --corner C`) |
| `model/measure.py` | edge, frequency and spur measurement, with known-answer tests in `tests/` |
| `signoff/` | the locked limits (copy), the configuration, the pending list |
| `doc/interfaces.md` | ports, conventions and the first-cut numbers that tie the blocks together |
| `doc/review.md`, `doc/design_review.rst` | the design reviews' findings and what answers each |
| `doc/logic.md` | the rules the control logic is to be built to (not built yet) |
| `doc/notes/` | one note for each design failure met, with its cause and fix |
