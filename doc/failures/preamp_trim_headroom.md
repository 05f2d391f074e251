# Preamplifier pair in triode under the trim current

With 37.5 kOhm loads the trim DAC's 8 uA of common-mode current pulled the preamplifier outputs to 0.58 V at ss_hot, where the high sheet resistance raises the loads by 14%. The pair left saturation and the gain fell to 4.6 (benches/preamp.sp, ss_hot, schematic).
Shorter loads near 30 kOhm keep the headroom but give a gain of only 7.3 at ss_hot and 7.7 at ff_cold, because the fixed 8/1 pair reaches only about 0.2 mS at 20 uA.
A pfet mirror of nbias now returns 4 uA into each output, which is about the trim DAC's common-mode current, and the loads are 36 kOhm. The gain with the full trim current is 8.35 to 10.5 over the four corners and the pair keeps at least 0.39 V across it (benches/preamp.sp, schematic).
