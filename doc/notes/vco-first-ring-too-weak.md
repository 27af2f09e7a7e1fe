# vco: first ring too weak and too low in power

**Run:** a scratch deck of the ring alone (ideal bias: current into a 2-fin diode), tt, 25 C,
code 0, bias current 20/40/80 uA.

**Failure:** the first cut (starving devices 32 fins, inverters 16 fins, 10 fF a node) gave
5.8, 6.8 and 7.3 GHz at code 0, far below the ~9.5 GHz the band plan needs, drawing only
0.23-0.36 mA (0.16-0.25 mW against the 1-3 mW aim). The frequency saturated with current:
the ring was limited by its own devices, not by the starving devices.

**Cause:** a lightly starved ring's frequency is I/(3 C V) only while the starving devices
limit; with small devices, the device capacitance and the inverters' drive set the speed.
The ring current also follows the bias current only as about I^0.5 (the starving devices
sit in triode for most of a swing), so the fine path needs a larger share than 10 %.

**Fix:** devices 7.5x wider (starving 240 fins, inverters 120 fins, slvt, l = 40n), an
explicit 27 fF a node (x cspread) so that power, not device size, sets the frequency:
0.8 mW at tt; the fine transconductor sized for that I^0.5 law (+-20 % of the summed
current over the window rather than +-5 %).
