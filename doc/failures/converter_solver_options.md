# Converter codes changed by faster solver options

The converter bench was given device bypass and a looser truncation-error bound (trtol = 14, chgtol = 1e-13) to pay for its six transition inputs, after a single conversion of +0.590625 V at tt gave the same code in half the time. On all thirteen inputs at tt (extracted comparator before its equaliser) +5 mV, -5 mV and 0 all converted to 512. Bypass skips a device whose voltages moved by less than reltol times their value, about 0.7 mV on the preamplifier's gates, so the sub-millivolt residues of the last bits never reached the latch.
Without bypass, chgtol = 1e-13 converted -1.19 V to 64 where the defaults gave 3. That bound exceeds the whole charge of the latch's nodes, so the step control stopped following their regeneration.
The deck keeps the defaults, and an option is now judged on whole runs against the defaults, never on one code.
