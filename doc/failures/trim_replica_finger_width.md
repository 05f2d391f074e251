# Replica pair fingers wider than the preamplifier fingers

The first replica pair was two 16/4 fingers a side, which is the preamplifier pair (two 4/1 fingers a side) with W and L four times larger.
The model bins for 16 um and 4 um wide nfet_01v8 fingers differ, and the replica's transconductance came out 2.6% (tt) to 3.0% (ss_cold) above the pair's at the same current, which raised the trim step by the same amount (trim sweep, schematic, 1.47 mV at tt).
The replica is now eight 4/4 fingers a side, with the pair's finger width, and lies within 0.6% of the pair at tt and ss_cold.
