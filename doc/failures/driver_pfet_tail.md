# MSB driver sized for current alone settles too slowly

A 24 um MSB pfet delivered 380 uA at 1.2 V gate drive at ss_cold, well over the 150 uA needed to slew 2.8 pC, but it settled b9 to 0.5 LSB in 36 ns (switch_driver, ss_cold, schematic), beyond the 31 ns of a bit cycle. At 1.2 V of gate drive the pfet is barely above threshold at -40 C, so its triode resistance sets a 3.5 ns tail.
Fix: 85 um, which settles in 12.6 ns at ss_cold and delivers 1.34 mA at 0.6 V output.
