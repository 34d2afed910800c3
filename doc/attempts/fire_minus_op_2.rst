fire_minus_op, attempt 2: narrower preamp pair
==============================================

The preamp pair was narrowed from 22/0.37 to 15/0.37 for a faster pole (1.56 to 1.13 ns), so the
pulse reaches the comparator with less loss. The tail then sat 20 mV above VDSAT at ss_cold,
under the 50 mV that the headroom rule asks (``headroom``, schematic). Reverted.
