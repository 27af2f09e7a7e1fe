# div2: no DC point at ss_0p665v_m40c

**Run:** `benches/blocks/div2.sp` at ss_0p665v_m40c (first cut of the bench, no options
beyond `method=trap`).

**What happened:** ngspice found no operating point ("Transient solution failed", every
node NaN; gmin and source stepping failed), so no transient ran. The same deck ran at
tt_0p70v_25c and ss_0p665v_125c.

**Cause:** with ck and arm at rest, some nodes sit between two devices that are both off:
the middle of the NAND stacks in the clear flops (`mx`, `sx`) and the TSPC stage-2 foot
(`n2`, x low and c low). At -40 C on the SS cards their leakage is so small that the DC
matrix is near-singular, and BSIM-CMG under OSDI returns NaN instead of letting gmin
settle them.

**Fix:** every divider bench sets `.option rshunt=1e10` (10 Gohm from each node to ground,
about 70 pA at the rail: five orders below the currents that switch these nodes, and far
below the preset devices that hold the divider's state). A 1e11 shunt still failed; 1e10
and 1e9 converge for div2 and div567 alone. The chain deck (`benches/blocks/divider.sp`,
ss_0p665v_m40c) still had no DC point with 1e10 once s0 was high (ratio /6), so it uses
1e9 (0.7 nA at the rail, still three orders below any switching or preset current).
The cells are unchanged: whole-deck runs need the same option, or `uic` with the preset
(arm low) to start.
