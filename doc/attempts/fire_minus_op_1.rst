fire_minus_op, attempt 1: smaller comparator mirror
===================================================

The comparator's mirror was cut from 3/3 to 1/1 and to 2/2, so FIRST moves further for the same
input current. The firing threshold came to 133 to 144 e above the operating-point threshold at
tt (240 e before), but the comparator gave 4 to 8 edges on a 6 mV/us ramp (a 30 ns oscillation
near the trip point), on the schematic. Reverted.
