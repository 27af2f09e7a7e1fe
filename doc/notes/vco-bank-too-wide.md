# vco: first bank too wide, top band short

**Run:** benches/osc.py at tt_0p70v_25c (first full version), bands 0 and 31.

**Failure:** with 30 fF fixed and 6 fF x 2^k a node, band 0 ran 9.22 / 10.00 / 10.66 GHz at
vt 0.22 / 0.35 / 0.48 V and band 31 2.33 / 2.58 / 2.77 GHz: a 3.9:1 span where about 3.2:1
is needed, and the top band's 10.66 GHz at the upper trip short of the ~10.8 GHz the slow
corner (ring current / 1.2 by rspread, bank x 1.2 by cspread) asks for 7.0 GHz.

**Cause:** the devices add ~35 fF a node (the 240-fin starving and 120-fin inverter
devices, the bank switches' drains), so the fixed part was ~65 fF, not 30 fF, and the bank
was sized against the explicit capacitor alone.

**Fix:** fixed 27 fF, bank 4.4 fF x 2^k with switches of 4 x 2^k fins (~62 fF at code 0,
~198 fF at code 31).
