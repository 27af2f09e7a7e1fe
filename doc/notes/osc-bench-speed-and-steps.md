# osc bench: too slow with the bias in every run; ideal steps stopped the solver

**Runs:** benches/osc.py at tt_0p70v_25c (first versions).

**Failure 1:** a ring-and-bias transient (the bias has 123 devices, 64 of them the vtok
comparator units that R13 asks for) took 38 s for 4.5 ns (8 ms a 1 ps step): 32 bands at
three vt would take over half an hour a corner, against 5 minutes.

**Fix 1:** the bias is solved once a corner at DC for vt = 0.22, 0.35, 0.48 V and vdd
(its fine path settles in well under a nanosecond, so DC is its transfer at loop
frequencies), and the bands run on the ring with those vbn, vbp; one transient with ring
and bias together at the 7 GHz band gives the gains and the power, and prints how far
its frequency lies from the shortcut's (`fullbias_dev_pct`).

**Failure 2:** ideal vbn/vbp sources stepped in 5 ps aborted the run ('Timestep too small,
trouble with node vbp#branch').

**Fix 2:** the sources reach the ring through 1 kohm (about the bias diodes' 1/gm, which
also keeps the ring's kick-back on vbn/vbp) with 20 ps ramps.

**Failure 3:** the real div2 input on `out` makes each step 2.4x slower (45 devices that
switch with the ring): 4.1 ms against 1.7 ms a step.

**Fix 3:** 6 cycles a segment after 0.1 ns of settling, each band's segments sized from the
band before; the interpolated edge times keep the frequency error far below 0.1 %.

**Failure 4:** with the real outbuf in as well (61 more devices that switch with the ring)
a band took about 7 ms a step, ~17 minutes a corner.

**Fix 4:** the loads' effect is measured once a corner: code 0 at vmid (where the loads
weigh most) with the real div2 and outbuf, against the bare ring with 0 and 4 fF; the
sweep uses the equivalent capacitance (`load_ceq_ff`, ~0.5 fF at tt), and the last run
(ring, bias, div2 and outbuf together at the 7 GHz band) shows what the two shortcuts
cost (`fullbias_dev_pct`).

**Later:** the surrogate now only finds the bands that set the figures. The
range and overlap figures are judged on those bands rerun with the real bias and the
real div2 and outbuf inputs. The last run's `fullbias_dev_pct` was a settling artefact
(`osc-real-bias-settling.md`).
