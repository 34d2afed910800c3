comparator_clear_1500e, attempt 2: longer high clamp
====================================================

A high clamp of L 0.7 removed the high-current state at ff_hot (SECOND held near the driver's
trip point), but slowed the release at ss_cold, and with the small mirror gave 26 to 126 edges
on a slow ramp, on the schematic. Reverted.
