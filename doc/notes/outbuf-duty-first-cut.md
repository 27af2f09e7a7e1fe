# outbuf: the first cut's duty spread and output edges

**Runs that showed it.** These were seeded duty runs outside the bench files: outbuf
alone on a 7 GHz sine of 0.25 V amplitude, en high, `mc=1` with `.option seed=K` per
sample, corner `ss_0p665v_m40c`. Also `benches/blocks/outbuf.sp` at tt_0p70v_25c.
- First cut (I2, NAND and I3 as 4 units each, I3 4 x 4 fins): nominal duty 49.26 %. Over
  seeds 1-8 the mean was 48.9 % with sigma 1.06 % (47.1-50.5 %). At 30 seeds the worst is
  ~2.1 sigma out (~46.7 %). That is inside the 45-55 % limit, but outside the
  47.5-52.5 % aim, before the ring node adds its own spread.
- Out's 10-90 % rise was 29 ps at tt, about 20 % of a 7 GHz period.

**Cause.** The model draws one threshold offset per device instance, whatever its size.
With 4 units, each device keeps half the sigma of one unit. I1's own offset is cancelled
by its self-bias, so the spread comes from I2, the NAND and I3. The slow rise came from I3
(4 x 4 fins) on 20 fF, behind a NAND whose series nmos discharged slowly.

**Fix.** I2, the NAND and I3 are now 8 units each (variance halved, at the same or a
little more area). Sigma over seeds 1-16 was 0.56 % (49.4-51.4 %), nominal 50.3 %. Then
I3 became 8 x 3 fins (n and p), the NAND's clock and enable nmos 8 x 3 fins and its clock
pmos 8 x 2 fins. Duty at 7 GHz is 50.06 % at tt and 49.99 % at ss_0p665v_m40c (nominal).
Out's edges are 20/16 ps rise/fall at tt. Power is 107 uW at 7 GHz, against a 0.5 mW
budget. With the final sizes, seeds 1-12 at ss_0p665v_m40c gave mean 49.93 % and sigma
0.53 % (49.12-50.94 %).
