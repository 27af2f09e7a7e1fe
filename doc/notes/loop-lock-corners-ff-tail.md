# loop bench: lock_corners at the ff corners is the correction's tail, not the pair's offset

**Runs:** `signoff sim signoff/elaqon.toml loop --corner C --out build/signoff/loop3_C` from
a clone of fdac86f (the cp-node keeper in lf): `phase_error_ps` 10.217 at ff_0p735v_m40c
(limit 10) and 9.976 at ff_0p735v_125c, `static_offset_ps` (the mean over comparisons
17-80) +3.38 and +4.15; at tt and ss_0p665v_125c 3.86 and 5.68 (means -1.79, -1.64). The
model, run by the bench from the deck's own start, gives 10.64 and 10.01 at the ff corners:
the figure is the loop's own, as at 04dbdfb (10.10 and 9.63).

**What sets it** (model.zloop.run_loop on each run's own model_params.json, varied one
input at a time; scratch analysis, not bench runs):

| ff_0p735v_m40c, the model | phase_error_ps | mean ps |
|---|---|---|
| as the bench ran it | 10.63 | +4.10 |
| the pair ideal (q_pair 0, up = down) | 11.88 | +5.39 |
| up = down only | 9.29 | +2.94 |
| no release kick | 10.65 | +4.11 |
| the ring at 7.0 GHz at the preset (f0 7.0 GHz, not 6.99634) | 6.72 | +2.44 |
| the start's sign flipped (+70 ps) | 5.85 | -3.56 |

At ff_0p735v_125c the same order: 10.01 as run, 9.53 with an ideal pair, 7.14 with f0 at
7.0 GHz, 3.28 with the sign flipped; at tt 2.48 as run and 7.01 with f0 at 7.0 GHz.

So the judged window holds the tail of the correction from 70 ps (the slow R1 C1 pole-zero
pair: 6.7-8.2 ps with the ring at 7.0 GHz at the preset, at the four corners run) plus the preset's frequency error.
At the preset the whole deck's ring runs 2.6-3.7 MHz under 7.0 GHz at every corner (the
restart deck's f0: 6.99651 tt, 6.99692 ss_0p665v_125c, 6.99745 ff_0p735v_125c, 6.99634
ff_0p735v_m40c), i.e. ~0.5 mV of vt that C1 must still integrate. The sign rule starts the
ff corners with fb early (their lock point lies above vmid), so the overshoot and that
integration add there, while at tt and ss they partly cancel. The pair's static offset is
not the main part: with an ideal pair the tail is larger at ff_0p735v_m40c (q_pair and
up < down pull against it).

**Not changed** (open): the limit, PHASE0, the sign rule, SETTLE and LAST stand. What
would act on it is the loop's sizing (the tail of the R1 C1 pair: doc/notes/loop-sizing.md)
or a preset that lands nearer 7.0 GHz in the whole deck (the band and lock-point decks run
the ring + bias with iref into 20 kohm, the whole deck with the pump's diode as iref's load;
whether that accounts for the 3.5 MHz was not run).
