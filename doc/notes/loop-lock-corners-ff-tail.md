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

## Third attempt: the preset from the whole deck itself (17228b4, a7aa425)

**What made the whole deck's ring slower at the same vt** (scratch decks at tt, band 9, vt
0.348268 V, the preset of the fdac86f run; `/tmp/loop4h/oscvar.py`, `rsvar.py`, not bench
runs): the ring + bias deck of the band runs read 7.00020 GHz over 2-4 ns after ring_en;
with iref into the pump's diode instead of 20 kohm 7.00020 (no change), with fsel 01 (the
whole deck's) -0.006 MHz, with div567 on div2's output -0.007 MHz, with all of these and the
lf on vt 7.000177 GHz. The whole deck held (the restart deck, 10 ns) read 6.996515 GHz, the
same with the reference clock stopped. The difference is the step: the band decks run in
steps of at most 1 ps, the whole deck in 2 ps (MAXSTEP, doc/notes/loop-step-size.md). The
ring + bias deck at 2 ps read 6.99669 GHz (-3.51 MHz), the whole deck at 1 ps 7.000175 GHz
(+3.66 MHz): the trapezoidal rule's frequency error, (2 pi f h)^2/12 ~ 0.07 % at h = 2 ps.
So 3.5 of the 3.5 MHz is the whole deck's numerics, 0.025 MHz its extra loads. The ring's
frequency after a +5 mV vt step held 40 ns (ring + bias, 2 ps steps) moved 30.51 MHz within
2 ns and 30.66 MHz from 4 to 40 ns: no slower path on vt.

**Change (benches/loop.py):** the preset is the whole deck's own lock point. The restart
deck runs at the lock-point deck's vt, then again (`restart_preset`) at vt moved by
(7.0 GHz - f0)/Kv; that second run's vt is the loop's preset and its f0, t_div and latency
are the model's. The bench prints both (`vt_lockdeck_v`, `f0_lockdeck_ghz`, `vt_preset_v`,
`f0_ghz`). At ss_0p665v_m40c the second run found no operating point at 0.1 Gohm from the
start run's state ('Transient op failed, timestep too small', run loop4 from 17228b4); the
restart decks now also write their operating point, and a whole deck that finds none from
the start run tries again from the operating point of the restart deck before it (a7aa425;
`op_retry_NAME = 1` where it did). PHASE0 70 ps, the sign rule, SETTLE, LAST and the limit
are unchanged. The loop bench's pump deck also counts the vt node's own capacitance now
(doc/notes/loop-model-agreement.md).

**Runs:** `ELAQON_JOBS=1 signoff sim signoff/elaqon.toml loop --corner C --out
build/signoff/loop4_C`, five at once on a shared machine, from a clone of 17228b4 (tt,
ss_0p665v_125c, both ff corners) and of a7aa425 (ss_0p665v_m40c):

| corner | start ps | vt lock-point deck -> preset (V) | f0 at the preset (GHz), before -> now | phase_error_ps | model ps | static offset ps |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | +70.5 | 0.348268 -> 0.348833 | 6.99651 -> 7.00000 | 7.640 (3.859) | 7.091 | -3.636 |
| ss_0p665v_125c | +70.6 | 0.319045 -> 0.319744 | 6.99692 -> 7.00003 | 9.410 (5.683) | 8.845 | -3.749 |
| ss_0p665v_m40c | +69.6 | 0.284798 -> 0.285596 | 6.99627 -> 7.00001 | 2.634 (2.90 in the runs S, ceda44b) | 7.984 | +0.543 |
| ff_0p735v_125c | -67.6 | 0.372308 -> 0.372642 | 6.99745 -> 7.00002 | 6.897 (9.976) | 7.633 | +2.683 |
| ff_0p735v_m40c | -69.9 | 0.369231 -> 0.369735 | 6.99634 -> 6.99999 | 6.133 (10.217) | 6.918 | +1.907 |

(In brackets: the loop3 runs of fdac86f. "model ps": `model_phase_error_ps`, the model run by
the bench from the same start.) At ss_0p665v_m40c the restart decks and the loop deck ran
with the 0.1 Gohm shunts and the lock point with them (doc/notes/loop-restart-op-ss-cold.md);
the second restart run solved from the start run's state this time, and the loop deck from
the operating point of `restart_preset` (`op_retry_loop = 1`). There the model's tail (7.98
ps) is larger than the deck's (2.63 ps); not analysed. With the ring at 7.0 GHz at the preset the judged window
holds the correction's tail alone, as the model variants of the second attempt predicted
(6.72 ps at ff_0p735v_m40c with f0 at 7.0 GHz; the run gives 6.13). At the ff corners,
whose start is fb early, the tail and the preset's error had added; at tt and ss, whose
start is fb late, they had partly cancelled, so there the figure rose: ss_0p665v_125c is now
the nearest to the limit (9.41 ps; the model 8.85). What is left is the slow R1 C1
pole-zero pair's tail at SETTLE 16 (doc/notes/loop-sizing.md); the loop's sizing was not
changed here.
