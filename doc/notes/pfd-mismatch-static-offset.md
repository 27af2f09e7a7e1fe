# pfd: under mismatch the pfd, not the pump, sets most of the pair's static offset (open)

**Runs (scratch, tt_0p70v_25c):** the pfd + cp pair of `benches/blocks/cp_mc.py` (both pfd
inputs on one reference, gain 16, out at 0.35 V, the charge into out over two reference
periods), with only the pfd drawing mismatch (the cp folded, no offsets), seeds 1-28.
Cells: cp of commit 46f5d45, pfd of commit bc7e66f.

**Failure:** the pfd alone moves the pair's static offset by 4.0 ps sigma (-8.5 to +7.5 ps
over seeds 1-28; nominal -0.5 ps). The pump alone, after its rework
(doc/notes/cp-mismatch-degeneration-and-release.md), adds at most ~2.5 ps (8.5 % up/down
mismatch over a ~30 ps reset pulse), so the 5 ps aim of the pair's worst seed is the pfd's
to meet.

**Cause:** with the inputs together, the pair's charge is I x (up pulse - dn pulse) plus
I x the skew between each output and its complement at the steering pair (a gap or an
overlap of the complements sends the source's or the sink's current to the wrong side).
Both are edge times of single-instance devices. A scan of +20 mV on one device at a time
(all others nominal; ps of static offset per sigma): Ndkbn 1.62, Nd8 1.32, Nukbp 1.23,
Ndobp 1.02, Nuobn 1.01, Ndo2p 0.84, Nuo2n 0.84, Nd6 0.84, Nu8 0.81, Nutgn 0.73, Nutgp 0.57,
Ndtgn 0.54, Nu6 0.50, the rest under 0.5 each; their root sum of squares is ~3.6 ps,
matching the seeded sigma. The reset NANDs hardly count (both pulses end on one rsti).

**Fix (partial, cells/pfd.sp):** every flop, output-driver and cross-coupled device of
nfin >= 2 split into nfin-1 unit instances. Folded it is the same circuit (checked:
spice.fold_units gives the same device list; nominal pair offset -0.49 ps before and
after), so the pfd bench's nominal figures do not move. Seeds 1-23 of the same scan: 3.2 ps
sigma, -8.5 to +6.5 ps (seeds 17-23 gave the unsplit pfd's figures to the last digit,
which is not explained; the draws are per instance, checked with a two-device deck).

**Still open:** the nfin-1 devices (the always-on TGs, the keepers) cannot be split
without changing the circuit, and a split only averages over the fins a device already
has. A pfd whose qb inverters, set devices, drivers and TGs are two to four times wider
(in units) would halve the sigma again; a first try that doubled every flop and output
device (TGs and keepers included) moved the nominal offset from -0.5 to -4.4 ps
(the fixed loads, the pump's steering gates and the wire, no longer scale), so it needs
its own re-balance of the complements (doc/notes/cp-pfd-static-offset.md).
