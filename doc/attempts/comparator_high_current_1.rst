comparator_high_current, attempt 1: diode loads and a current-limited driver
============================================================================

The clamps were removed. An lvt NMOS pair (1.8/1, 1.6 uA tail) drove lvt PMOS diode loads
(0.7/0.35) with a cross-coupled pair at half their strength, copies of both diode currents met at
SECOND, and SECOND drove a minimum inverter whose supply came through a 3/1 PMOS on VB_COMP (about
1.5 uA) ahead of the kit inverter. The current with COMP high came to 1.31 / 1.11 / 1.29 times
the resting current at tt / ss_cold / ff_hot, COMP cleared 1500 e in 17.1 ns at ss_cold in the
channel, and the slow ramp gave one edge each way. The small loads and copies that gave this
speed left an offset of 28 mV rms at the comparator's input (40 samples at tt, comparator_states),
against 4.8 mV, and raised the firing excess from 8.5 to 11.0 mV. Not kept (schematic, block
bench).
