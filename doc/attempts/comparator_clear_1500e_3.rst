comparator_clear_1500e, attempt 3: larger comparator tail
=========================================================

A 3 uA tail (2.5 uA) sped the release but wasted current at ff_hot, where the comparator
already draws about 14 uA while COMP is high, on the schematic. Reverted. The
CSA output itself returns to threshold about 12.6 ns after 1500 e at ss_cold, and the preamp and
comparator add about 9 ns; double_1500e (hit, hit) holds at every corner.
