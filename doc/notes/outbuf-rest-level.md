# outbuf: a defined level while the ring is stopped, and a start that solves at every corner

**Run that showed it.** `signoff sim signoff/elaqon.toml loop --corner ff_0p735v_m40c` at
984ab44: the loop bench's restart deck (the whole transistor deck, ring stopped, loop
held) found no operating point. Newton failed with outbuf's enable path held by `.ic`
(`outbuf_state()` in benches/loop.py), and every DC-sweep fallback failed too: first a
singular matrix at outbuf's node `nlp1`, then "trouble with node ref_in".

**Cause.** With the ring stopped, the AC-coupled slicer had no input and sat at its own
trip point, because Rf self-biases it there. So s1 and s2 stood at mid-rail. They clock
the two enable flops and the gate latch, and every keeper loop in them was at its
metastable point. The stopped circuit then had no single operating point. `.ic` and
`.nodeset` gave only a first guess, which Newton could leave, and which of the five corners
failed changed with small edits elsewhere in the deck
(doc/notes/loop-outbuf-operating-point.md, doc/notes/loop-operating-point.md). The slicer
also drew ~42 uW in standby at that trip point.

**Fix (design, cells/outbuf.sp).** outbuf has a new port, `ren`: the ring's enable
(`ring_en`, wired in cells/elaqon_pll.sp). While `ren` is low:
- an nmos (rvt, 1 fin, gated by `ren` inverted) holds the slicer's input `a` at vss.
  Then s1 sits high and s2 sits low. The ring stops with its node low (cells/vco.sp), so
  the coupling capacitor holds no charge;
- a pmos (lvt, 2 fins) on each flop's slave node clears that flop: q1 = q2 = 0. The latch
  is open while s2 is low, so l = q2 = 0, and out stays low.

Every clock now stands at a rail, and every storage node has one value, so the stopped
circuit has a single operating point. The rest draws 1.75 uW at tt (1.92 uW at
ss_0p665v_m40c), against ~42 uW before: this is Rf's current into the held input. When
`ren` rises, `a` returns to the trip point through Rf in well under a nanosecond. The
enable flops then need two s2 edges before `en` reaches the gate, as before. In the
logic's order (R5), out_en rises only after lock, long after the ring restarts.

New port order: `outbuf ck en ren out vdd vss`. Every deck that instantiates outbuf must
pass the ring's enable, or any level that is low while its ck node is stopped.

**Fix (bench, benches/loop.py).** Each deck now starts the same way, and the `.ic` hold,
the DC-sweep fallback and the retries with other shunts are gone:
1. A start run (`NAME_start`) ramps the supply from zero over 1 ns in a transient, with
   `uic`. No operating point is solved: every node starts at zero together with the
   supply. Every reset is held: ring stopped, divider disarmed, pfd in reset, pump off,
   filter held and tied to its preset. Each pin is a share of the ramping supply, so no
   input stands above it. The run lasts 3 ns with steps of at most 2 ps.
2. The deck itself then solves its operating point by Newton from the start run's last
   point (a `.nodeset` on every node), and runs its transient.

Two side findings came from this:
- With larger steps in the start run, the run failed with 'Timestep too small' somewhere
  in 0.15-0.6 V of the ramp. The node it named was always refbuf's and meant nothing. The
  failure came with larger steps in any case: 25 ps or 5 ns maximum step, ramps of 10 ps,
  1 ns or 10 ns, gear or trap, KLU, pivrel, itl4. It came only with the divider's and the
  ring's latches in transistors together. With at most 2 ps a step it never came. The
  bias's coarse filter (~100 ns) is not settled after 3 ns. Newton closes that gap in the
  deck's own operating point, so the start run needs no longer run.
- benches/blocks/outbuf.sp set `.ic v(r2)={vdd}` on its bench ring even in the runs where
  that ring is unpowered. At ss_0p665v_m40c the transient's operating point went NaN.
  The `.ic` is now `{ringon*vdd}`.

**What was run** (the cells of a2e492e with this change, in a scratch copy of the tree):
- `python3 benches/lib/rundeck.py benches/blocks/outbuf.sp --cells outbuf` at
  tt_0p70v_25c and ss_0p665v_m40c. In this bench `ren` starts low and rises at 0.1 ns, so
  the deck starts from the rest level. The old `.ic` on q1, q2 and l is gone.

  | figure | tt_0p70v_25c | ss_0p665v_m40c |
  |---|---|---|
  | duty at 5 / 6 / 7 GHz (%) | 50.28 / 50.17 / 50.05 | 50.22 / 50.11 / 49.99 |
  | power at 7 GHz (uW) | 107.2 | 90.6 |
  | rest power, ring stopped (uW) | 1.75 | 1.92 |
  | ck load (fF) | 0.50 | 0.46 |
  | out rise / fall 10-90 % (ps) | 20.1 / 15.9 | 23.6 / 18.8 |
  | en toggled at 8 entry and 8 exit phases: crossings at 10 / 50 / 90 % | 58 / 58 / 58 (no runt) | 58 / 58 / 58 (no runt) |
  | narrowest pulse (% of period), smallest swing (% of vdd) | 49.6, 101.7 | 49.6, 101.8 |
  | entry latency (ring cycles) | 2.21-3.09 | 2.25-3.13 |
  | bench ring: frequency, node duty, out duty | 7.11 GHz, 50.17 %, 48.84 % | 5.14 GHz, 50.17 %, 49.41 % |

  The first cut gave 50.29 / 50.18 / 50.07 % at tt (outbuf's header): the rest-level
  devices leave the duty as it was.
- The loop bench's band search, preset and restart deck (`Loop.pick_band`,
  `Loop.preset`, `Loop.restart` of benches/loop.py, run by a scratch driver) at the five
  corners. Each deck solved from its start run. The band search at tt was skipped
  (band 9, vt 0.33 V were given).

  | corner | band (vt preset) | start run (steps, s) | restart deck (steps, s) | ring start to first fb edge |
  |---|---|---|---|---|
  | tt_0p70v_25c | 9 (0.330 V, given) | 1516, 26.7 | 4021, 114.6 | 2.115 ns |
  | ss_0p665v_125c | 2 (0.300 V) | 1516, 29.0 | 4021, 113.5 | 2.146 ns |
  | ss_0p665v_m40c | 7 (0.360 V) | 1516, 32.6 | 4021, 125.1 | 2.139 ns |
  | ff_0p735v_125c | 15 (0.329 V) | 1516, 34.9 | 4021, 108.7 | 2.106 ns |
  | ff_0p735v_m40c | 21 (0.360 V) | 1516, 30.2 | 4021, 134.5 | 2.098 ns |

  Each oscillator run of the band search also started this way: start run 8.5-11.9 s,
  run 41-49 s.
