# loop bench: the restart deck found no operating point at ss_0p665v_m40c (after the cp-node keeper)

**Run:** `signoff sim signoff/elaqon.toml loop --corner ss_0p665v_m40c --out
build/signoff/loop3_ss_0p665v_m40c`, from a clone of fdac86f (the lf cell with its cp-node
keeper, doc/notes/lf-cp-node-floating-while-held.md). The levels, band, lock-point and
pump decks ran; the restart deck (the whole deck, loop held) stopped on its operating
point: dynamic gmin, true gmin and source stepping all failed, "Transient op failed,
timestep too small; initial timepoint: trouble with sw_pre-instance spre". At 04dbdfb the
same deck solved there after dynamic gmin stepping.

**What was tried** (scratch copies of that restart deck, operating point only): the start
run's last point leaves C1 at 7 mV and the follower's output at 0.115 V while vt is preset
at 0.288 V (C1 charges through R1 over ~100 ns; the start run is 3 ns). Setting the
.nodeset of vc1, fo, mp, mf and the pump's output to the preset vt did not solve it
(3.5 minutes, the same failure). With 0.1 Gohm shunts in place of 1 Gohm it solved after
dynamic gmin stepping in 13 s, at vt 0.2877 V, vc1 0.2876 V, fo 0.2869 V, the pump's output
0.2868 V, dmy 0.2913 V. Newton's reach from the start state moves with small changes of the
deck, as doc/notes/loop-operating-point.md found; the cause was not isolated further.

**Fix (bench, benches/loop.py):** a deck whose operating point fails with the 1 Gohm shunts
is run again with 0.1 Gohm (`RSHUNT`), as the model bench's restart deck does
(doc/notes/modelbench-restart-op-ff-cold.md); the loop deck starts from the shunt that the
restart deck needed (the same circuit). The bench prints each started deck's shunt
(`rshunt_NAME_ohm`). 0.1 Gohm draws 2.9 nA from vt at 0.29 V: over a 2 ns period 5.8 aC,
0.2 ps of static offset at 31 uA. (That counted vt's own node only: every node of the vt net and each
device's internal nodes are shunted too, ~70 nA at tt_0p70v_25c; doc/notes/loop-rshunt-leak.md,
where the deck now returns to 1 Gohm from the 0.1 Gohm operating point.)

**What the lower shunt did to the loop run** (`signoff sim ... loop --corner
ss_0p665v_m40c --out build/signoff/loop3b_ss_0p665v_m40c`, from a clone of 4482c7f):
`rshunt_restart_ohm` and `rshunt_loop_ohm` 1e8, the rest 1e9. The fits met (gain -0.17 %,
damping -1.65 %, step error 8.76 %), but the restart deck read the ring at the preset at
7.00998 GHz (6.9964 GHz in the 04dbdfb run with 1 Gohm), and `phase_error_ps` rose to
13.646 (model 19.37): the loop had +10 MHz of preset error to integrate away. A scratch
copy of that run's lock-point deck (ring + bias, band 6) with 0.1 Gohm shunts ran at
6.91356, 7.00822, 7.09979 GHz at the three vt points against 6.89895, 6.99448, 7.08686 GHz
with 1 Gohm: the shunts move the ring by +0.2 % (the bias's high-impedance nodes).

**Fix (bench, 2e0d82f):** where the restart deck needed the lower shunt, the lock-point
deck runs again at that shunt (the preset, Kv and ring_lag from it) and then the restart
deck from that preset, so that the preset and the whole deck see the same shunts.

With the start run of the rerun restart deck also at 0.1 Gohm it found no operating point
('trouble with node xpll.xrefbuf.x1', `python3 benches/loop.py --corner ss_0p665v_m40c
--decks-only` at 2e0d82f); start runs now keep 1 Gohm (b9516a1). The same decks-only run
at b9516a1: lock point rerun at 0.1 Gohm, preset 0.284798 V (0.287737 V from the 1 Gohm
run), restart deck at 0.1 Gohm, f0 6.99627 GHz (7.00998 GHz before), as the other corners'
2.6-3.7 MHz under 7.0 GHz. The loop deck itself was not run at b9516a1.
