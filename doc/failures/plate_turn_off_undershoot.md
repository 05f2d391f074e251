# Plates below ground put 2.03 V on the pfets

With the input at 0 V the bottom plates floated 32 to 47 mV below ground from the moment the transmission gates opened (4.5) until the drivers were enabled 3 ns later. The switch pfet gates (sampleb) and the driver output pfet gates (pgate) sat at vdd meanwhile, which put 2.027 V on xpb0 and xpbd and 2.029 V on the driver output pfets of b0 and bd (test_device_voltage, hold_0v and step_down, ff_cold, schematic).

The dip is a common-mode move of the whole floating array rather than the charge of each plate's own switch. The top plates already float after 4.0, so the charge of the gate line as it falls by 1.96 V (about 40 fC) moves every bottom plate and the top plate together, and b9 fell as far as b5 (35 mV). Turning the pfets off after the nfets (a 0.42/1 um pull-up on sampleb) with the small-plate pfets widened to 1.5 um raised the plates by only 4 mV, because the pfets' overlap charge is a tenth of the gate line's. A compensating capacitor on each plate would need an edge of the opposite sign at the next tracking phase, and that edge pushes a plate held at ground below it again.

Fix: the pfet gates no longer rise to vdd. sampleb is pulled up by an nfet follower driven from the booster's onb (xsbu), and each driver's pgate by an nfet follower driven from its NAND output (xudu). Both stop near vdd - Vt, which at ff_cold is 1.21 to 1.29 V on sampleb and 1.47 to 1.57 V on pgate (hold_1v2). That still holds every pfet off, because their sources stay within the 0 to 1.2 V of the input and vref. No device on a plate is over 1.98 V in any of the five cases now, and switch_ron and switch_driver print the same figures as before at every corner.
