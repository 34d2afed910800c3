fire_minus_op, attempt 3: both together
=======================================

The 2/2 mirror with the narrower pair gave 133 e at tt with the same chatter on a slow ramp as
attempt 1, on the schematic. Reverted; 240 to 248 e stands (drawn CSA, CI run). About 160 e of the gap is the comparator's dynamic excess, which needs a
faster comparator than its 2.5 uA tail and chatter-free clamps allow.
