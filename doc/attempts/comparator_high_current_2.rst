comparator_high_current, attempt 2: hysteresis from OUT
=======================================================

On the same diode-load stage, a current fed back from OUT onto the pair snapped SECOND to a rail.
About 35 nA of feedback gave no edge at all on the 6 mV/us ramp, and about 10 nA gave no snap,
with the current while COMP is high still 3.3 times the resting current at ff_hot (schematic,
block bench). Reverted.
