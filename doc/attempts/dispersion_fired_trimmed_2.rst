dispersion_fired_trimmed, attempt 2: second stage at four times the area
========================================================================

Samples fired 185 to 430 e above their operating-point threshold. The spread follows the rest
level of SECOND, which the offset of the second stage (0.15 to 0.4 um2 devices) sets. The second
stage at four times the area and the same W/L (XM5 0.84/0.7, XM6 3.36/0.7, XM7 and XM8 0.84/1)
gave 46.8 e rms over the 40 trim samples at tt (``signoff sim signoff/taypix.toml trim --corner
tt --samples 40``, drawn CSA), and 32.7 e in operating points. The comparator block bench then
gave 4 and 6 edges on a 6 mV/us ramp at ss_cold and ff_hot (2 before), because the output
mirror's pole is four times slower, and COMP cleared 25.1 ns after 1500 e at ss_cold (22.5 ns
before). Reverted.
