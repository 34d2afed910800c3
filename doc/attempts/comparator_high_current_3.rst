comparator_high_current, attempt 3: cascoded output stage
=========================================================

A cascoded copy stage gave SECOND the gain to reach a rail at 1 mV of overdrive, which cured the
current while COMP is high, but the rise and fall delays doubled to 11 to 15 ns, and a clamp added
to it made them longer still (schematic, block bench). Reverted. In today's comparator the high
clamp holds SECOND at 0.66 to 0.81 V at ff_hot with 1 to 20 mV of overdrive (0.27 to 0.46 V at tt,
below 0.08 V at ss_cold), next to the kit inverter's trip point, and the inverter's through current
gives 27 uA against 3.8 uA at rest. A driver whose trip point sits away from that level moves the
edge that clears COMP, which is the row comparator_clear_1500e.
