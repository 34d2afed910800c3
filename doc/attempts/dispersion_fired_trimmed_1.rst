dispersion_fired_trimmed, attempt 1: smaller firing excess
==========================================================

The attempts on fire_minus_op (smaller comparator mirror, narrower preamp pair) were also aimed
at this row, since a smaller excess varies less from sample to sample. They chattered on a slow
ramp and were reverted. Figure kept: 69.5 e rms over 40 samples (drawn CSA, CI run of the tree
before the second-stage work), which the firing search then understated: it took a bisection
stuck at the top of its bracket as a result.
