# Plates below ground put 2.03 V on the pfets

With the input at 0 V the bottom plates floated 32 to 47 mV below ground from the moment the transmission gates opened (4.5) until the drivers were enabled 3 ns later. The switch pfet gates (sampleb) and the driver output pfet gates (pgate) sat at vdd meanwhile, which put 2.027 V on xpb0 and xpbd and 2.029 V on the driver output pfets of b0 and bd (test_device_voltage, hold_0v and step_down, ff_cold, schematic).

The dip is a common-mode move of the whole floating array rather than the charge of each plate's own switch. The top plates already float after 4.0, so the charge of the gate line as it falls by 1.96 V (about 40 fC) moves every bottom plate and the top plate together, and b9 fell as far as b5 (35 mV). Turning the pfets off after the nfets (a 0.42/1 um pull-up on sampleb) with the small-plate pfets widened to 1.5 um raised the plates by only 4 mV, because the pfets' overlap charge is a tenth of the gate line's. A compensating capacitor on each plate would need an edge of the opposite sign at the next tracking phase, and that edge pushes a plate held at ground below it again.

Fix: the pfet gates no longer rise to vdd. sampleb is pulled up by an nfet follower driven from the booster's onb (xsbu), and each driver's pgate by an nfet follower driven from its NAND output (xudu). Both stop near vdd - Vt. With the input and the plates at 1.2 V (hold_1v2, schematic) sampleb settles at 1.21 to 1.29 V and pgate at 1.47 to 1.57 V at ff_cold, and at 1.62 V sampleb settles at 0.85 V (-40 C) and 0.93 V (85 C) and pgate at 1.01 to 1.32 V. That leaves at most 0.36 V of gate drive on a switch pfet and 0.19 V on a driver pfet, well short of the 0.83 to 1.08 V that a pfet needs for 1 uA at ss, so every pfet stays off. The switch and driver pfets now stay within 1.62 V in all five cases, and switch_ron and switch_driver print the same figures as before at every corner.
