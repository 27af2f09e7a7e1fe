# bias: some operating points and one transient give NaN (open)

**Run:** `python3 benches/osc.py --corner ss_0p665v_125c --drift`, the drift condition
-40 C / 0.735 V on the ss models (not one of the five signoff corners):
build/osc/ss_0p665v_125c/drift_m40_735/bias_dc.sp.

**Failure:** the first `op` of the bias deck fails ('trouble with node xb.enb', every node
NaN from the first iteration; gmin and source stepping and the transient op all fail);
every later `op` in the same run, started from the failed state, converges (vbn 0.348 V at
vmid). Options tried without effect: itl1=1000, gminsteps=50, srcsteps=50, gmin=1e-10,
klu, `.nodeset all=0.35`, a first op at 0.7 V.

The same failure met at tt_0p70v_25c (scratch decks through benches/lib/rundeck.py):
- the first op with fsel 00 and vt = 0.35 V with the pump-diode load on iref (fsel 01,
  fsel 10, vt = 0.30 V, or no load: all converge, vf as designed);
- the op with en low (power-down);
- a transient that connects 8.3 pF held at 0.5 V (or 0.2 V) to vf through 1 ohm or
  500 ohm: 'Timestep too small' ~0.1-0.2 ns after the connection. The node the message
  names (xb.enb, then xb.lt with enb driven ideally) is only the first of a matrix gone
  NaN, so vf's settling into the filter (< 100 ns to 2 mV) is NOT verified.

**Cause:** not found yet: some device evaluation returns NaN at some bias (Newton's first
points, or a large step on the mux); the osc bench's operating points (fsel 01 or 10,
en high) converge at all five corners.

Which corner fails moves with any small change of the bias (the ladder header's fins, the
vtok inverters' flavour): at one point tt failed and ff_0p735v_m40c passed, after the next
change the other way round. `.option noopiter` (gmin stepping before plain Newton) fixed
tt and the ss -40 C / 0.735 V drift point but broke ff_0p735v_m40c.

**Workaround (in benches/osc.py):** the bias DC deck and the whole-ring-and-bias run are
tried with plain Newton, then with noopiter; a converged operating point is the circuit's,
so nothing is made up, and a deck that fails both ways still fails the bench.

**Fix:** none yet: find the device evaluation that returns NaN (likely a wide mid-rail
transmission gate or the header at zero bias) and give the start a defined path; then the
en-low and vf-settling checks can run.

**Update (cells/bias.sp at 5941a63).** The powered-down case is explained and fixed in
bias-power-down-weak-nodes.md: with en low the cell had a static path through its OTA and
many nodes between two off devices, defined by leakage alone, which these models do not
back with any gmin. Every node is now held at a rail while en is low, and the en-low
operating point converges without shunts at the five signoff corners (benches/blocks/
bias_levels.sp, i_pdn_ua). Not rerun here: the drift condition above (ss models, -40 C,
0.735 V), the fsel 00 first operating point at tt, and vf's settling into 8.3 pF.
