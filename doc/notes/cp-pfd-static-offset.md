# pfd + cp: a static phase offset of about -10 ps ate the lock margin (fixed)

**Runs:** `benches/blocks/cp.sp` at tt_0p70v_25c (the pfd and pump pair at zero input
offset: -0.42 fC a cycle, -10.5 ps at gain 16); `make run` at tt_0p70v_25c (the whole
transistor loop): the feedback edge moves from +2 ps to -9 ps over the 64 judged cycles and
is still moving at the end (phase_error_ps 8.85 against the 10 ps of lock_typical).

**Cause (not yet isolated):** the pair leaves net charge at zero phase error, which the
loop cancels by a standing phase offset. Candidates: unequal up and down charge at the
steering switches' edges (injection and the dummy node's step), the pfd's up/upb and
dn/dnb skews (3 ps), and trapezoidal ringing of the pump current that the pair bench
itself flagged. A DC check of the whole deck shows only 6 nA into vt, so it is a
switching charge, not a leak.

**Fix (next):** measure the pair's charge per cycle against gear integration and against
each candidate alone, then balance it (matched dummy switches, equal up and down pulse
paths); a longer loop run must show the offset settle inside +-5 ps.

## Cause measured (pair scratch runs at tt_0p70v_25c, the pair of `benches/blocks/cp.sp` alone)

Net charge a reference cycle at zero input offset (sign of the bench: negative = net up):

| run | fC a cycle |
|---|---|
| real pfd + cp, trap (as the bench) | -0.422 |
| real pfd + cp, gear | -0.425: not trapezoidal ringing |
| cp driven by ideal pulses, the four gates aligned, 20 ps edges | +0.001: the pump itself (injection, dmy and sp/sn steps) is balanced when its gates are |
| ideal pulses, up only / dn only | -1.382 / +1.383: up and dn charges equal |
| ideal pulses at the pfd's 50 % times, complements aligned to the out-side gates | -0.093 |
| ideal pulses at the pfd's four 50 % times | -0.170 |

So the charge is carried by the timing of the four gates, not by the pump. At the steering
pairs the complements did not cross together: `upb` fell 6.0 ps before `up` rose and rose
1.5 ps before `up` fell; `dnb` led `dn` by 1.9 and 5.2 ps. The always-on TG (nfin 2) passed
`q` about 6 ps faster than the loaded `qb` inverter (uqt 30.4 ps, uqb 36.2 ps after the
reference edge), and the pump's gates load the four lines unequally (an edge that turns a
steering device on is 2-4 ps faster than one that turns it off, against equal 3 fF loads).
The early complement lands on the out-side switch for up (`upb`) but on the dmy-side switch
for dn (`dnb`), so the same skew lengthens the up window (a gap at turn-off lets the source
keep feeding out while sp rises to 0.44 V) and shortens the dn one (an overlap at turn-off):
both push net up charge. Stronger output drivers (nfin 8, TG and qb nfin 3) made it worse
(-0.60 fC), since the first-stage skew then reached the gates whole.

## Fix (cells/pfd.sp)

- TG devices Nutgn/Nutgp/Ndtgn/Ndtgp nfin 2 -> 1: the TG path now as slow as the loaded qb
  inverter (first-stage skew 6 ps -> 3 ps). Alone: -0.181 fC.
- A cross-coupled pair of nfin-2 inverters on up/upb and on dn/dnb (8 devices: Nuxap..Nuxbn,
  Ndxap..Ndxbn): holds each complement pair's crossing together against the gate loads.
  Alone (with the nfin-2 TG): -0.157 fC; nfin 1: -0.274 fC.
- Both: complements now cross within 0.9 ps (up) and 0.3 ps (dn) at the set edge, 1.8 and
  0.8 ps at the reset edge; -0.042 fC, -1.0 ps at tt.

Pair scratch runs (same pair and stimulus as the bench, one run each) after the fix, fC a
cycle and ps at 40 uA: tt_0p70v_25c -0.042 (-1.0); ss_0p665v_125c -0.023 (-0.6);
ss_0p665v_m40c -0.054 (-1.3); ff_0p735v_125c -0.052 (-1.3); ff_0p735v_m40c -0.061 (-1.5).
The cp cell is unchanged. pfd: 144 -> 152 devices.

Bench runs after the fix, tt_0p70v_25c: `benches/blocks/cp.sp` (pfd,cp): qcycle -0.042 fC,
static offset -1.04 ps (was -10.55), pump mismatch 0.12 % at 0.35 V and worst 0.97 %
(unchanged), pair power 91.5 uW (was 90.7). `benches/blocks/pfd.sp`: up/upb and dn/dnb skew
0.41 / 0.46 ps at zero offset (was 3.2), minimum pulse 30.3 ps (was 31.9), near window
+25.5 / -22.5 ps (unchanged), power 10.2 uW (was 9.1). Before the fix the same pair scratch
runs gave ss_0p665v_125c -0.313, ss_0p665v_m40c -0.290, ff_0p735v_125c -0.637,
ff_0p735v_m40c -0.573 fC (-7.8, -7.3, -15.9, -14.3 ps). Not run at that point: the whole loop (`make run`), and the bench deck itself at the four other corners.

## The whole loop after the fix

`make run` (benches/loop.py at tt_0p70v_25c, the whole transistor deck with the new pfd,
510 devices simulated after folding): phase_error_ps 2.33 (was 8.85), mean offset over the
64 judged cycles +0.77 ps (was -6.5), power 1.34 mW, spur -64.7 dBc; the feedback edge
settles from +11 ps after the release to within +-0.5 ps of zero by the end of the run
(doc/plots/lock_transient.png). The bench deck at the four other corners is not run.
