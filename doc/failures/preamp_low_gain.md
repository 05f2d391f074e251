# Preamplifier gain too low to make the latch minor

With 36 kOhm loads the preamplifier gain was 7.4 to 7.7 on ff dies, so the latch's offset share equalled the pair's. Longer loads alone were not possible, because the 20 uA of each side's pair current then dropped too much voltage.
Eleven 2/2 pfet units a side now supply 18.3 uA, mirrored from the same 10 uA bias as the tail, and the res_high_po loads carry only about 4 uA. The loads are four 0.69 x 64 um segments a side (110 to 140 kOhm), and the gain is 20.1 to 29.3 at the five corners (benches/preamp.sp, schematic).
Wider 4/4 pfet units gave the same gain but an output pole 25% lower, which slows the recovery after a saturating comparison. At ff_hot the pfets keep only 0.47 V across them, so units with an overdrive above 0.3 V would leave saturation and cut the gain to 17.
