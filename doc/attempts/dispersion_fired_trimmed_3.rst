dispersion_fired_trimmed, attempt 3: other second-stage sizes
=============================================================

On the five samples with the widest and narrowest excess (trim run at tt, fixed seeds 2, 12, 27,
32 and 38), with the firing threshold bisected to 2 e:

- a larger rest clamp (1.68/0.15): excess up to 876 e, worse;
- the PMOS pair alone at four times the area: 177 to 424 e, unchanged, so the NMOS mirror's
  offset dominates;
- the whole stage four times wider at the same L: 210 to 285 e, but 4 edges on a slow ramp at
  ff_hot and a 25.7 ns clear at ss_cold;
- nine times the area: 248 to 322 e, 13% narrower than four times but 30 e later on average;
- four times the area with a longer rest clamp (L 0.3 and 0.5): no better.

None was kept. With the LSB needed for a 3.5 sigma trim range (about 118 e, so 34 e of
quantization) the row needs the excess to vary by less than about 20 e rms, which the second
stage's mismatch does not allow at a mirror pole fast enough to avoid chatter.
