# osc bench: the ring-stopped operating point at ss_0p665v_m40c and the drift conditions' bias DC

## Failures

1. **load_real had no operating point at ss_0p665v_m40c** in the clean-clone CI run of
   48f8943 (the bias's `cal` input): "initial timepoint: trouble with node vbn", after
   gmin and source stepping and the transient op had failed. The deck is the ring with its
   real loads (div2 and outbuf inputs) on the bias's four gate levels from ideal sources;
   the bias itself is not in it. Its only difference from the deck that solved in the CI
   run of daa747e was 1 uV on two gate sources (vbp 0.255218 against 0.255219 V, vfn
   0.332201 against 0.332200 V), which the bias's new DC gave. The same deck without
   `xld2` solved; div2 alone at ss_0p665v_m40c with its clock held low found no operating
   point either (every node NaN; scratch decks in /tmp, ngspice 45 at 1 thread).
2. **The drift conditions' bias DC needed the retry ladder for minutes.** At -40 C the
   whole bias's DC sweep from vt = 0 met NaN ("vvt = 0: trouble with node xb.enb") after
   ~4 minutes of gmin and source stepping and transient op (a scratch rerun of the
   -40 C / 0.665 V deck of the ss_0p665v_125c corner from the CI run of daa747e: 4 min 0 s
   to fail; with `optran 1 1 1 100n 1u 0` 5 min 42 s, so the time is in the stepping), then
   the next tries; in the CI run of daa747e the two -40 C conditions of ss_0p665v_125c
   solved only at the fourth try (1 Gohm shunts), the osc bench's critical path.

## Causes

1. With the ring stopped (en low at t = 0) div2's stacked and dynamic nodes sit between
   two off devices (`doc/notes/div2-dc-point-at-cold.md`: the clear flops' stack nodes,
   the TSPC stage's foot); at ss_0p665v_m40c their leakage is so small that the DC matrix
   is near-singular and the kit's BSIM-CMG returns NaN. Whether Newton lands on a solution
   then depends on microvolts elsewhere.
2. The same kind of node in the bias at -40 C with vt = 0: the steered-off sides of vtok's
   comparators (lb, hb, their second stages) and the start kick's nand stack (fstk) are
   held by leakage alone. The operating point at vt = 0 with 1 Gohm shunts moved those
   nodes by up to 44 mV between 0.1 and 1 Gohm (same scratch deck).

## Fixes (benches/osc.py)

1. The band decks that carry div2 (load_real and the ring with the real loads) run with
   `.option rshunt=1e10` (10 Gohm from each node, ~70 pA at the rail), as every divider
   bench does. On the failing deck it solved, and it moved the ring by 1e-6 of its period
   (s0_b 1.074359 against 1.074361 ns on the deck that solved without it).
2. Each drift condition's bias DC starts from a Newton start (`.nodeset` on every node of
   the bias) taken from the whole bias's operating point at vt = 0 with 1 Gohm shunts and
   gmin stepping first (`bias_op`, deck `bias_start`, 3.7 s where plain shunts alone took
   82 s and failed); the sweep itself then runs without shunts. The shunts would move the
   trips by up to ~1 mV (1 Gohm at 125 C: trip_hi 0.45353 against 0.45448 V, a scratch
   sweep of the ss_0p665v_125c corner's 125 C / 0.665 V deck), and they are not in the
   sweep. The condition that is the corner itself (ss_0p665v_m40c's -40 C / 0.665 V,
   ss_0p665v_125c's 125 C / 0.665 V, and the two ff corners' own) takes the corner's own
   bias DC: the same deck. At ss_0p665v_m40c that condition had failed from the shunted
   start and solved at the third try before this.

## Runs

`ELAQON_JOBS=4 python3 benches/osc.py --drift --corner C` (ELAQON_JOBS=3 at the ff
corners) on the tree of 8861c03 (the bias with `cal`; ss_0p665v_125c on that tree before
the corner's own condition was taken over, so its four conditions were all solved), two or
three corners at a time beside other runs: every drift condition's bias DC solved at the
first try at the five corners ("plain, from 0", or the corner's own), and the 30 trip
seeds plain at each:

| corner | bench seconds with drift | before (the CI run of daa747e's osc logs) |
|---|---|---|
| tt_0p70v_25c | 196 | - |
| ss_0p665v_125c | 208 | the critical path: two -40 C conditions at the fourth try |
| ss_0p665v_m40c | 290 (730 with the shunted start at its own condition) | - |
| ff_0p735v_125c | 407 | - |
| ff_0p735v_m40c | 228 | - |

Their range and drift figures are those of the CI run that the README quotes.

## With the fine pair: the start at ss_0p665v_125c's -40 C / 0.665 V

**Failure.** With the fine current from a pair against vmid (`doc/notes/bias-fine-pair.md`)
the shunted start failed at that condition in both whole runs on those cells (the
clean-clone CI runs of c95ea24 and a0864ba): "timestep too small; trouble with node
xb.enb" after gmin and source stepping (the kit's BSIM-CMG, singular at xb.nsh4), at
every try of `bias_start`; the fallback sweep from the all-zero start then ran the osc
bench past its 60 minutes in the run of a0864ba, with the machine shared.

**Runs** (scratch copies of that run's `bias_start` deck, ngspice at one thread, the
machine otherwise idle): at vt = 0 with 1 Gohm shunts, with and without noopiter, and
without shunts: failed after 86-97 s each. Solved: 10 Gohm shunts at vt = 0 (5.3 s);
1 Gohm at vt = vmid (3.2 s); 1 Gohm or none with a `.nodeset` from the -40 C / 0.735 V
condition's start (4.9, 11.2 s).

**Fix** (benches/osc.py, 4c08de2): `bias_start` tries 10 Gohm shunts right after the
first try (1 Gohm, noopiter), before TRIES' options; the sweep still runs without shunts.
The osc bench at ss_0p665v_125c alone on 4c08de2 (`signoff sim signoff/elaqon.toml osc
--corner ss_0p665v_125c`) took 8 minutes, each drift condition solved ('plain, from 0',
or the corner's own), drift margins +27.19 / -1.60 mV.

## With cal's short across the vmid gate's Rmg: the same start again

**Failure.** With cal's short across Rmg (cells/bias.sp Nsh5, Nsh6; cells of 891b264) the
osc bench at ss_0p665v_125c ran past its 60 minutes in the clean-clone run of 5f22885, and
the CI run of daa2c32 ended SIGNOFF FAIL after 115 minutes. `signoff sim signoff/elaqon.toml
osc --corner ss_0p665v_125c` on 1e38651, beside two other benches, showed why: at
-40 C / 0.665 V every try of `bias_start` failed ("timestep too small; trouble with node
xb.enb"), 10 Gohm too, and the condition fell to the sweeps from the all-zero start, the
first failing, the next still running 25 minutes later, when the run was stopped. At
tt_0p70v_25c the same condition's `bias_start` failed as well, and the sweep from zero
then solved at its first try (the bench took 16 minutes, beside two other benches).

**Runs** (scratch copies of that `bias_start` deck, one thread): 1 Gohm with gmin
stepping off (`gminsteps=0`) failed; 10 Gohm with noopiter solved in 12 s; 100 Gohm in 4 s.

**Fix** (benches/osc.py): `bias_start` tries 100 Gohm, then 10 Gohm with noopiter, right
after 10 Gohm; as before, it is Newton's start, and the sweep runs without shunts.

**After the fix.** `signoff sim signoff/elaqon.toml osc` on the working tree of cf838cf
with the fix, two corners side by side, the machine otherwise nearly idle:
ss_0p665v_125c 416 s of wall time and 651 CPU seconds, every drift condition's start
solved ('plain, from 0', or the corner's own), drift margins +26.36 / -4.83 mV, range
1.975-8.061 GHz, overlap 176.6 %; tt_0p70v_25c 400 s and 704 CPU seconds (1,118 before),
the same figures as before the fix (+53.91 / -19.19 mV, 2.767-11.251 GHz, 356.4 %).
