comparator_clear_1500e, attempt 1: small mirror with an lvt rest clamp
======================================================================

A 1/1 comparator mirror with an lvt rest clamp cleared COMP 18.6 ns after 1500 e at ss_cold
(22.5 ns with the 3/3 mirror), but gave 4 to 8 edges on a 6 mV/us ramp, on the schematic.
Reverted.
