# Device-voltage check still fails at ff_cold

test_device_voltage fails in all five cases at ff_cold (schematic) and is marked as a strict expected failure. The booster devices, the sample and top switch nfets and the driver stacks now stay within 2.00 V, and no junction is forward-biased by more than 0.1 V. Two kinds of device are over the limit.
- Switch pfets and driver output pfets: with the input at 0 V the bottom plates float 30 to 50 mV below ground for the 3 ns between the transmission gates opening and the drivers' enable, pulled there by the nfet channel charge at turn-off, while the pfet gates sit at vdd. This gives 2.03 V. A slower gate fall on the sample booster alone, or a dummy switch gated after the pull-down, are the candidate fixes; neither was tried.
- Logic at the rails: kit-style inverters and driver stacks hold 1 to 20 mV past 1.98 V for 100 ps after an edge. No sized change was tried.
