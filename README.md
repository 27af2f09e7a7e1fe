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

RESULTS_TABLE

Plots (each names its run in its title): `docs/plots/tuning_curves.png` (the 32 bands at
typical and the band edges at the five corners, `make plots`) and
`docs/plots/lock_transient.png` (vt and each feedback edge's offset from its reference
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
| `docs/interfaces.md` | ports, conventions and the first-cut numbers that tie the blocks together |
| `docs/review.md`, `doc/design_review.rst` | the design reviews' findings and what answers each |
| `docs/logic.md` | the rules the control logic is to be built to (not built yet) |
| `docs/notes/` | one note for each design failure met, with its cause and fix |
