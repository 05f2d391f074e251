# Model SNDR with the comparator's memory

Once the model's comparator took a first-order memory term from the comparator's own run, the model bench at tt gave 55.41 and 55.08 dB in samples 1 and 2 against the specification's 57 dB (`signoff sim signoff/pon_trim.toml model --corner tt --samples 2`, preamp, latch and trim DAC extracted, before the equaliser). MEMORY was -0.0253 and -0.0260: a first comparison at +0.6 V moved the threshold of the next one by -14.7 and -15.9 mV, and one at -0.6 V by +15.6 and +15.4 mV. The extracted wiring and trim bus on the preamplifier outputs leave 28 to 40% of a saturated output a clock period later.
Fix: the equaliser in the latch shorts the preamplifier outputs from the decision until just after the reset. The same run with it gave MEMORY of -2.1e-6 and -1.0e-5, threshold moves of 5 to 18 uV, downward after either sign, and 61.22 and 61.26 dB.
