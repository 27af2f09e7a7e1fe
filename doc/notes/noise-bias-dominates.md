# noise: the bias's noise set the jitter estimate (first cut 3.78 of 3.90 ps; second cut 0.55 of 1.16 ps)

## Before: the first-cut bias

**Runs:** `python3 benches/lib/noise.py --corner tt_0p70v_25c --band 9 --gain 9 --icp
22.5e-6 --r1 12.6e3 --c1 8e-12 --c2 270e-15 --n 14 --commit HEAD` at 005626f (the loop of
`loop-sizing.md`, its 22 uA taken as code 9 of the committed 2.5 uA pump; Kv 6.11 GHz/V
and the 74.7 ps loop delay from the run's own decks; model.linear's sampled loop;
build/noise/tt_final). The model bench at tt on a clone of 2f55961 (`ELAQON_JOBS=1 signoff
sim signoff/elaqon.toml model --corner tt_0p70v_25c`, `loop-model-agreement.md`): 3.898 ps
at the trimmed code 21.

**Failure:** the estimate, 10 kHz to 100 MHz at 7.0 GHz, was 3.90 ps against the 4 ps limit
and the 1.5 ps aim. The bias alone gave 3.78 ps, where the budget gives it 0.5 ps; the
ring's own devices 0.64 ps, R1 0.57, the pump 0.34, the pfd 0.24, divider, refbuf and outbuf
under 0.1 each. The bias's phase noise peaked at -90 dBc/Hz near 1.5 MHz, inside the loop's
band, where the loop takes off only 25 dB.

**Cause:** the ring's current was a 48:1 copy of the bias's 35 uA branches, so their
relative current noise reached the ring whole, at Kvbn 20.9 GHz/V and Kvbp -16.0 GHz/V
(correlated: vbp was made from vbn). By device (005626f): the coarse filter's resistor Rcf
1.78 ps (29 nV/rtHz on Nc1's gate, flat to the filter's 1.6 MHz pole), the coarse source
Nc1 1.78 ps, the vbn diode Nd1 1.74 ps, Nd2 0.87 ps, the fine path's mirror Nfp3/Nfp4
0.74-0.75 ps each: the only filter sat before Nc1 and the diodes that the ring copied.

## Fix: the second-cut bias and vco (069cb1f)

The coarse current is filtered at the ring's gates, after its last diode (150 kohm x 5 pF,
212 kHz at tt), and copied 16:1 from 12-fin diodes; the fine current runs on separate
96-fin starving devices, copied 4:1 from 24-fin diodes of ~140 uA (`cells/bias.sp`,
`cells/vco.sp`). The noise decks follow the four gates (`benches/lib/noise.py`): the ring's
gains on vbn, vbp, vfn and vfp; the bias's `.noise` of the sum Kvbn v(vbn) + Kvbp v(vbp) +
Kvfn v(vfn) + Kvfp v(vfp) in one run, so that each device's parts at the four gates add
with their signs (the standing fine current is copied from the filtered vbn); the ISF
decks drive the four gates from sources at the bias's DC.

## After

**Run:** `ELAQON_JOBS=1 signoff sim signoff/elaqon.toml model --corner tt_0p70v_25c`,
2026-12-22, started at 5773068 with the second-cut cells (as in 069cb1f but for its Iref
input filter Rt25g, which feeds the pump, not the ring); build/noise/model_tt2. The cold
start locked band 9 at code 20 (vt 0.3707 V); the noise decks ran at vt 0.3796 V, where
the ring on the real bias runs at 7.0 GHz (below). The same decks on the cells as committed
(`python3 benches/lib/noise.py --corner tt_0p70v_25c --commit 069cb1f --band 9 --gain 20
--params` that run's params.json `--kv 6.068521e9 --t-delay 8.603877e-11`, the model
bench's loop point) gave the same figures within 0.001 ps (jitter 1.2102 ps, bias 0.6804,
code -1 / +1 1.2395 / 1.1837); `doc/plots/phase_noise.png` was that run's (now the CI
run's of a87cedf, below).

| figure (ps, an estimate) | first cut (005626f) | second cut |
|---|---|---|
| jitter_ps | 3.90 | 1.210 |
| at the trimmed code -1 / +1 (D1) | not printed then | 1.239 / 1.183 (codes 19 / 21) |
| bias | 3.78 | 0.680 (coarse pair alone 0.39, fine pair alone 0.53) |
| ring | 0.64 | 0.712 |
| R1 / pump | 0.57 / 0.34 | 0.604 / 0.261 |
| pfd / divider / refbuf / outbuf | 0.24 / <0.1 / <0.1 / <0.1 | 0.228 / 0.077 / 0.055 / 0.011 |

The figure of merit is -236.47 dB at the block decks' 1.540 mW. The bias's largest devices:
(unit groups folded) the vfp diode Nfl 0.332 ps, the coarse filter's resistor Rfn 0.318, the vfn diode Nfd 0.217,
the transconductor's degeneration Rin 0.205, the fine copy Nfc 0.184. The gains: Kvbn 19.8,
Kvbp -13.2, Kvfn 9.7, Kvfp -6.1 GHz/V; Kv through the bias's vt path 5.88 GHz/V on the
real bias (the loop used the model's 6.07 GHz/V at its vt). The bias's
phase noise then lay near -101 dBc/Hz from 0.2 to 1 MHz.

**Open:** the bias's 0.68 ps is over its 0.5 ps share; the total is within the 1.5 ps aim.
The rest comes from the fine path, which is inside the loop and unfiltered by design (Nfl,
Nfd, Nfc, Rin: 0.48 ps in rss), and from Rfn's own 4kTR at vbn (50 nV/rtHz up to
212 kHz). Options: the fine diodes at more current or a smaller copy ratio; Rfn lower
with Cfn larger for the same pole.

## The cells of the README's runs U2 (commit 038cd91)

**Run:** `ELAQON_JOBS=1 signoff sim signoff/elaqon.toml model --corner tt_0p70v_25c` on a
clone of 038cd91 (2026-12-22; the fine path's transconductor on 64 fins through 0.7 kohm
with a ~23 uA standing share, the coarse filter 50 kohm x 15 pF, G0 912). Band 10, trimmed
code 18.

| source (ps, an estimate) | runs U2 |
|---|---|
| total | 1.163 |
| code -1 / +1 | 1.192 / 1.137 |
| ring | 0.686 |
| bias | 0.545 |
| R1 / pump | 0.671 / 0.269 |
| pfd / divider / refbuf / outbuf | 0.228 / 0.077 / 0.055 / 0.011 |

The bias's largest devices (unit groups folded): the vfp diode Nfl 0.289 ps, the vfn diode
Nfd 0.193, Rin 0.192, the fine copy Nfc 0.164, the coarse filter's Rfn 0.161: the filter
resistor's share fell with 50 kohm (from 0.318 ps at 150 kohm). The bias's 0.545 ps is
still a little over its 0.5 ps share; the total is within the 1.5 ps aim. The cells of
the README's CI run differ from 038cd91's in the vtok comparators' loads, the restart
short (gone) and G0 (830): the estimate in that run is the README's figure, and
`doc/plots/phase_noise.png` is that run's (the model bench of the CI run of a87cedf at
tt_0p70v_25c, copied from its folder; its title names the commit): jitter 1.219 ps, ring
0.718, bias 0.582, R1 0.712, pump 0.266, pfd 0.216, divider 0.073, refbuf 0.052, outbuf
0.011 ps; 1.255 / 1.187 ps at the trimmed code -1 / +1 (band 10, code 16, vt 0.359 V).

## Two failures of the decks on the way (fixed)

- The ISF deck planned its kicks on 1/7.0 GHz, but the ring on sources at the bias's DC
  ran 0.23 % slower (6.984 GHz): the kicks' phases step by 1/36 of a period, so over 40
  kicks each node's 12 phases covered only 4.4 of 2 pi rad, and the spline across the gap
  missed the 2 fC linearity check by 20 % (isf_lin_err 0.195). Fix: a short run measures
  the ring's period first (ring_period) and the kicks are planned on it: isf_lin_err
  0.060 (`tests/test_jitter.py`, kick phases on the true and a wrong period).
- The model bench stopped at `ring_isf: the ring runs at 6.9294 GHz ... not within 1 %`:
  the decks ran at the model's locked vt, 0.3707 V, where the model's band curves put
  7.0 GHz, but the transistor ring on the real bias needs 0.3796 V in band 9 (find_vt;
  with the first cut the ISF ring ran at 7.005 GHz at the model's vt,
  `noise-isf-kick-on-a-crossing.md`). Fix: the decks run at find_vt's vt and the
  model's is printed beside it (noise_vt_v, noise_vt_model_v). The 9 mV between the
  model's band curves and the ring on the real bias is not explained here.
