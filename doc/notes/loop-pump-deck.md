# loop bench: the pump deck's first cuts

The loop bench measures the pump at the trimmed code itself (benches/loop.py,
`Loop.pump`). The deck is cp + lf + pfd with the filter preset at the lock point. The
pfd's two inputs come from smooth sources, and the filter's total charge C2 vt + C1 vc1
is read before and after each comparison. Three things went wrong on the way.

**1. 'Timestep too small' with the bias in the deck.** The first cut had the bias cell in
the deck, to give the pump its iref and the filter its vf, and a 5 ps largest step. At
tt_0p70v_25c it stopped at 26.09 ns, on the first comparison with fb late ('trouble with
node xb.enb'). This is the node doc/notes/bias-op-nan-ss-cold-high-supply.md names when
a bias evaluation goes NaN. With a 2 ps largest step the same deck ran, but it took 122 s.
**Fix:** the deck has no bias now. iref comes from an ideal source of the current that the
bias sources into the pump's own diode: the bench's levels deck measures it by DC with a
cp instance as the load (5.05 uA at tt). vf comes from a source at the measured vmid, and
force stays low. Steps are at most 2 ps, as in the whole deck. The deck then took 64-91 s.

**2. The pump remembers the comparison before.** With each offset read twice (0, 0, +50 ps,
+50 ps, -50 ps, -50 ps), the two reads differed by 2.4 % (up) and 3.5 % (down). The pump
delivers part of a pulse's charge later, as a slow tail (in the whole deck the filter's
charge keeps rising by ~60 nA between pulses for the first periods). **Fix:** each offset
is read three times and the last two are averaged. The third read still moves by
0.6 % (up) and 1.5 % (down) from the second, so the pump's current carries an uncertainty
of about 1-2 %. The currents are linear in the offset: 20, 50 and 75 ps probes gave up
48.5-49.3 uA and down 50.0-51.0 uA at code 21 (tt, scratch runs of the same deck).

**3. The first comparison after the release is not a settled pump.** In the whole deck
at tt, the first comparison (72 ps, fb late) put 4.10 fC into the filter. The settled
pump gives 3.5 fC for that offset. The same deck with the comparisons replayed 1.95 ns
after the release gave 4.16, 3.37 and 1.70 fC for the deck's first three errors. Replayed
8 ns after the release, it gave 3.52, 2.83 and 1.57 fC. The cause is in cp: when
pump_en rises, vbp jumps by +41 mV and then falls to ~9 mV below its settled value, and it
takes ~8 ns to settle; vbn (iref) dips 5.5 mV and recovers over ~5 ns (scratch run of
the pump deck recording both). This is not a kick: it is a pump current ~20 % high for
the first periods after the release, which the model has no term for. **Fix (bench):**
the deck now puts one comparison (fb 50 ps late) one period after the release, as the
whole deck does, before it waits 8 ns and reads the settled currents. It prints
`pump_release_excess_pct`: that comparison's charge over the settled pump's for the same
offset, minus one (19.7 % at tt). The settled currents go to the model.
**Fix (design, open):** see doc/notes/loop-model-agreement.md.

**4. 'Timestep too small' at ff_0p735v_m40c.** The bench at 0d8ebd4 stopped in the pump
deck at 17.035 ns, on the first settled comparison with fb late ('trouble with node
iref'). The same deck with gear integration stopped at the same instant. With a 1 ps
largest step it ran: 29,006 steps in 191 s (build/loop/ff_0p735v_m40c/pump of that run,
rerun by hand). **Fix:** the pump deck's largest step is 1 ps (`PUMP_STEP`). It runs beside
the restart deck, so it adds about a minute of wall time at most.
