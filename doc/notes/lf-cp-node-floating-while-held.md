# lf: the pump's output node floated while held (the loop bench's release kick and excess)

**Failure.** The loop bench at the cells of 04dbdfb (`signoff sim signoff/elaqon.toml loop`,
five corners) gave the model a release kick `q_kick_fc` of -0.62 to -1.60 fC and read
`pump_release_excess_pct` +38.2 (tt), +22.3, -17.8 (ss 125 C, -40 C), +6.8, +38.2 (ff
125 C, -40 C), and its settled currents at ss_0p665v_m40c (code 31) 27.5/36.6 uA up/down.
The pump's own release bench (benches/blocks/cp_release.sp) reads the first pulse within
0.3 % of the settled one. The model, given the kick but not the excess, corrected more
slowly than the deck at tt and ss (step_error_pct 23.0 at tt, fit gain -27 %).

**Cause.** While hold is high the pump is off (en low) and its output is high-impedance:
the lf's pump path is open and cp's out-side enable devices are off. Nothing set that node.
In a scratch copy of the loop bench's pump deck at tt (run folder of the run above, v(cpo),
dmy, vbp and the replica's x recorded), the node sat at 0.128 V while vt was held at 0.348 V;
cp's dmy buffer (OTA B) followed it to 0.209 V and the replica servo (OTA A) set vbp for a
drain at that level (vbp 0.370 V, settled 0.339 V). At the release the node joined vt
through the pump path: about 5.6 fF x 0.22 V, the -1.23 fC kick; then dmy slewed up over
~3 ns and vbp took more than 4 ns to settle, so the first comparison after the release got
38 % more charge than a settled pump gives. The whole deck has the same node
and does the same: its vt fell 4.4 mV within 20 ps of the release and stood 3.44 mV low
0.95 ns later (loop/loop.dat of the tt run), against 3.45 mV in the pump deck. So the pump
deck measured what the deck has; the model lacked the excess. cp_release.sp holds out at
0.35 V with a source, so it cannot see this.

The node's level is set by leakage and by whatever else pulls on it: the same scratch deck
without the loop decks' 1 Gohm shunts (`rshunt`, doc/notes/loop-step-size.md) left it at
0.272 V instead of 0.128 V, and vt then still stood 1.4 mV low 0.9 ns after the release.
The model bench's kick deck (no shunt unless its operating point fails; code 16, the pfd's
inputs grounded) read +0.0013 fC at 46f5d45 against the loop bench's -1.29 fC; how much of
that difference is the shunts was not run. In the product the node would drift with
leakage over a hold of any length.

**Fix (cells/lf.sp, commit fdac86f).** A small T-gate (Nsp7/Nsp8, lvt nfin 2) ties the cp
node to the follower's output fo while hold is high, as Nsp5/Nsp6 already do for the pump
path's midpoint. The pump's output, its dmy buffer and its replica then sit at vt through
any hold, and the gate from cp to the midpoint has ~0 V across it. When hold falls it opens,
with the pump path closing beside it. It needs no new port and no change in cp.

**Measured after the fix** (scratch copies of the five runs' pump decks, the lf cell with
Nsp7/Nsp8 added, read as benches/loop.py reads them):

| corner | q_kick fC before / after | release excess % before / after | icp up/dn uA before / after |
|---|---|---|---|
| tt_0p70v_25c | -1.23 / -0.09 | +38.2 / -5.4 | 17.8/18.9 / 17.95/18.72 |
| ss_0p665v_125c | -0.62 / -0.15 | +22.3 / -4.5 | 20.6/22.0 / 20.7/21.7 |
| ss_0p665v_m40c | -0.80 / +0.29 | -17.8 / -3.4 | 27.5/36.6 / 30.98/32.01 |
| ff_0p735v_125c | -1.14 / -0.37 | +6.8 / -9.4 | 12.2/12.6 / 12.14/12.59 |
| ff_0p735v_m40c | -1.60 / +0.03 | +38.2 / -5.0 | 19.0/19.7 / 18.98/19.77 |

At ss_0p665v_m40c the pump now delivers its design 31 uA at code 31 in both directions
(27.5/36.6 uA before): the up/down gap of the earlier runs came with the floating node (most
likely the servo still settling from it 8 ns after the release, when the deck reads its
settled currents), not from a lack of headroom at 0.665 V. What is left of the excess (-3 to -9 %: the first pulse after
a long idle gives a little less than the settled ones, as the pump's memory of the pulse
before, doc/notes/loop-pump-deck.md item 2) and of the kick is small beside a 1.9 fC pulse.

**The lf bench before and after** (`python3 benches/lib/rundeck.py benches/blocks/lf.sp
--corner C --cells lf,bias`: before, the bench and cells of 04dbdfb, cp on a 0 V source
while held; after, the bench of 4b2a99f, cp through 1 Gohm from 0 V while held, i.e. the off
pump's high-impedance output with 0.2-0.5 nA pulled from it). The held-node leakage is at
vt 0.5 V; the droop is 10 us of hold from 0.5 V; the steps are vt's move at hold entry and
exit (X3, cp on 5 fF).

| corner | leak nA | droop mV | follower error mV | hold entry / exit mV | static uW |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.464 / 0.464 | 0.562 / 0.562 | 6.2 / 5.5 | 0.341, -0.237 / 0.343, -0.142 | 5.89 / 5.87 |
| ss_0p665v_125c | 0.799 / 0.535 | 0.800 / 0.537 | 17.8 / 16.7 | 0.548, -0.517 / 0.550, -0.386 | 4.47 / 4.22 |
| ss_0p665v_m40c | 0.325 / 0.324 | 0.326 / 0.327 | 9.3 / 9.3 | 0.140, -0.025 / 0.140, -0.052 | 5.44 / 5.44 |
| ff_0p735v_125c | 0.779 / 0.680 | 1.171 / 1.024 | 13.0 / 19.5 | 0.469, -0.313 / 0.472, -0.143 | 6.88 / 6.25 |
| ff_0p735v_m40c | 0.633 / 0.634 | 0.953 / 0.953 | 3.0 / 3.0 | 0.214, -0.021 / 0.216, +0.046 | 8.39 / 8.38 |

The pump- and force-path resistances, R1 and the force time constants are unchanged (to
0.01 %). At the hot corners the held node leaks less (the cp-side gate no longer has 0.5 V
across it); at ff_0p735v_125c the follower's error grows to 19.5 mV (it now also holds
the cp node against the pulled 0.5 nA), inside the 22 mV the cell's comment allows.

**Bench fixes on the way** (benches/blocks/lf.sp): with a source straight on cp while
held, the keeper would fight it, so X1 reaches cp through `rcp` (1 ohm, subtracted, for the
pump path; 1 Gohm while held or forced) and X2 and X4 load cp with 5 fF as X3 does. With
1 mohm and 1e15 ohm the first and the forced operating points found no solution at the
-40 C corners ('trouble with node cp1'); 1 ohm and 1 Gohm solve at all five.

**The model bench's leakage deck** (benches/lib/blockdecks.py) held cp on a rail source in
its four bound cases; with the keeper that drags the follower, and at tt it read i_leak
-1.36 nA (1.65 mV in 10 us at 0.5 V) against -0.12 nA with the real pump off (`signoff sim
... model --corner tt_0p70v_25c` from a clone of d710ab9). It now pulls cp through 1 Gohm,
as the lf bench does: -0.464 nA at 0.5 V, -0.122 nA at the lock point, -0.122 nA with the
real pump off (tt, a direct run of the deck at 5d4d9e1).

## The planted fault hold_midpoint_undriven with the keeper (not caught)

**Runs** (2026-12-21, on a copy of the project at 398e119 with cells/lf.sp as
committed in ceda44b; `python3 benches/lib/rundeck.py DECK --corner ff_0p735v_125c
--cells lf,lf_fault`, where `lf_fault` is a copy of the lf subcircuit renamed `lff`, with
the change named below; the decks are not committed). Each deck holds two cells from
t = 0 (hold high, force low), vt preset to 0.5 V through an ideal switch that opens at
5-6 ns, and reads vt after 10 us; one cell with vf at vdd and cp pulled towards 0 V
through 1 Gohm, the other with vf at 0 and cp pulled towards vdd (as the model bench's
leakage deck does since 5d4d9e1); gear integration, 20 ns largest step.

| lf_fault (ff_0p735v_125c) | vt after 10 us, lf / lf_fault (V) | midpoint, cp of lf_fault (V) |
|---|---|---|
| Nsp5/Nsp6 removed (the fault's patch) | 0.498967 / 0.498919 (vf at vdd), 0.498866 / 0.498826 (vf at 0) | 0.4943, 0.5037 |
| Nsp5-Nsp8 driven from an undriven net (driver and keeper cut) | 0.498967 / 0.498576, 0.498866 / 0.498778 | 0.2220, 0.2220 |
| Nsp5/Nsp6 removed, cp on a 0 V or vdd source instead of 1 Gohm | 0.390503 / 0.370992, 0.662824 / 0.691781 | 0.0031, 0 |

A third deck put the real pump, off (en low, code 21), on cp instead of the pull, with the
cp-side gates also removed and cp tied to the midpoint (a variant tried, not built): vt
0.498967 with the midpoint driver, 0.498758 without it (cp settled at 0.354 V), at
ff_0p735v_125c; at tt_0p70v_25c 0.499434 and 0.499433.

**Reading.** With the keeper holding cp at fo, the off cp-side gate holds the undriven
midpoint within ~6 mV of vt, and the fault's extra droop is 0.05 mV in 10 us; even with the
keeper cut as well, the rvt vt-side gates leak only ~0.4 mV more. relock cannot fail on
that. The fault was caught before the keeper only because the leakage deck then held cp
on a rail source (48 mV at ff_0p735v_125c); a rail source on cp now drags the follower
through the keeper and wrecks the good cell too (last row), so it is no longer a bound the
design can be judged on. The design is not changed to make the fault visible: the fault
stays open in signoff/pending and needs a new aim.
