# noise: the bias's noise sets the jitter estimate, 3.78 of 3.90 ps

**Run:** `python3 benches/lib/noise.py --corner tt_0p70v_25c --band 9 --gain 9 --icp
22.5e-6 --r1 12.6e3 --c1 8e-12 --c2 270e-15 --n 14 --commit HEAD` at 005626f (the loop of
`loop-sizing.md`, its 22 uA taken as code 9 of the committed 2.5 uA pump; Kv 6.11 GHz/V
and the 74.7 ps loop delay from the run's own decks; model.linear's sampled loop;
build/noise/tt_final). The same decks with the first cut's loop (40 uA, 14 kohm, Kv 5.93
GHz/V) at 75e7e8c: 2.94 ps in all, the bias 2.80 ps.

**Failure:** the estimate, 10 kHz to 100 MHz at 7.0 GHz, is 3.90 ps against the 4 ps limit
and the 1.5 ps aim. The bias alone gives 3.78 ps, where the budget gives the ring and its
bias together 1.0 ps; the ring's own devices give 0.64 ps, R1 0.57, the pump 0.34, the pfd
0.24 (a figure that errs high), divider, refbuf and outbuf under 0.1 each. The bias's
phase noise peaks at -90 dBc/Hz near 1.5 MHz, inside the loop's band (28.8 MHz, 0.65 dB
with this loop point), where the loop takes off only 25 dB (doc/plots/phase_noise.png).

**Cause:** the ring's current is a 48:1 copy of the bias's 35 uA branches, so their
relative current noise reaches the ring whole, at Kvbn 20.9 GHz/V and Kvbp -16.0 GHz/V
(correlated: vbp is made from vbn, and the two add). By device (the run's own split): the
coarse filter's resistor Rcf 1.78 ps (its 4kTR, 29 nV/rtHz on Nc1's gate, flat up to the
filter's 1.6 MHz pole), the coarse source Nc1 1.78 ps, the vbn diode Nd1 1.74 ps, Nd2 0.87
ps, the fine path's mirror Nfp3/Nfp4 0.74-0.75 ps each. The coarse filter keeps the
reference's and the OTA's noise out, but adds its own resistor's, and Nc1 and the diodes
sit after it.

**Fix (open; cells/bias.sp is the analog helper's):** lower the relative current noise of
what sets the ring's current: (1) the coarse filter with a lower R and a larger C, or its
pole far below the loop's band (at 100 kHz the loop takes off 70 dB), so that Rcf's noise
stops where the loop holds it; (2) Nc1 and the vbn and vbp diodes at a larger current a
branch (a smaller mirror ratio) or degenerated, which lowers their gm over I and so their
noise over their current: each doubling of a branch's current takes 3 dB off its share for
~0.025 mW a branch at 0.7 V. Each attempt: rerun this estimate (7-9 minutes).
