# bias: fine gain too low at ss_0p665v_125c

**Run:** benches/osc.py at ss_0p665v_125c with the fine transconductor's resistors at
30 kohm (x rspread).

**Failure:** Kv fell to 0.27-0.37 f per volt (0.66 at tt): band 2, the 7 GHz band there,
moved only 6.1 % of f between vlo and vhi (0.25-0.45 V), under the >= 8 % that the gain
trim's count needs (R2). Bands still covered 2.09-8.05 GHz with >= 55 % overlap.

**Cause:** the bias moves the summed current by the same share at every corner (coarse and
fine both go as 1/R), but the lightly starved ring's frequency follows the current more
weakly when its inverters are slow (ss, 0.665 V, 125 C): about I^0.3 there against
I^0.5 at tt.

**Fix:** 22 kohm: the fine branches move the sum by about +-25 % over the window; tt's
Kv rises to ~0.9 f per volt in exchange (the trim takes out the spread).
