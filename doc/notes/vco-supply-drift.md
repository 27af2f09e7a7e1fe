# vco + bias: band held over supply and temperature needs vt outside the vtok window (open)

**Run:** `python3 benches/osc.py --corner tt_0p70v_25c --drift` (second review, case 1: tt
process, rspread = cspread = 1, the band for 7.0 GHz picked at each of -40/125 C x
0.665/0.735 V and held at the other three).

**Failure:** bands 8, 9 or 10 are picked; held, they need vt from 0.165 V to 0.542 V, against
the 0.22-0.48 V that the loop can hold (vtok trips). Band 9 at 125 C runs 6.79 GHz (vmid) at
0.665 V and 7.48 GHz at 0.735 V (+10 % for +10 % of supply); at 0.665 V it runs 7.05 GHz at
-40 C and 6.79 GHz at 125 C (-4 %).

**Cause:** supply, mostly. The coarse current is 7 Vx/Rb with Vx a ladder ratio of vdd, so
it moves with vdd; the swing moves with vdd too, which would cancel in a fully starved
ring (f ~ I/(C vdd)), but this ring is lightly starved: its frequency follows the current
only as ~I^0.5 and its inverters speed up with vdd on their own. The result is f ~ vdd^1
at a fixed code, and the fine window (Kv ~0.9 f/V x 0.26 V = ~23 %) cannot take +-5 %
of supply plus +-2 % of temperature plus the band step in all four pairings.

**Fix (not done yet):** make the coarse current fall with supply to cancel the ring's
supply gain, e.g. Ic = (Vref - k vdd)/R from a supply-independent Vref, or take the
ring's supply from a regulator on a Vx-derived level; then rerun `--drift` at the five
corners. The ss-process drift run also stopped on a bias operating point that does not
converge at -40 C, 0.735 V (a pairing that is no signoff corner): see
bias-op-nan-ss-cold-high-supply.md.

**Update (second-cut cells).** The coarse current now comes from a reference that does
not follow vdd, tilted over temperature, and the drift rows judge margins to each
condition's own vtok trips less three sigma of the comparators' offset
(drift-margins.md). At tt_0p70v_25c the held vt spans 0.180-0.505 V and the margins are
-110.70 mV (low) and -131.85 mV (high): still open, with the figures and runs in
drift-margins.md.
