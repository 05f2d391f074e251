# Memory shift moved with its threshold estimates

When the memory bench was split into one run for each trim code, codes 15 and 31 took their references from their own DC nulls instead of from code 0's results. Each threshold then still lay within one 15.6 uV step of the earlier bench, but the brackets were no longer on the same grid, because every probe sits at the estimate plus whole steps. At ss_cold (extracted, no mismatch) code 31's reference moved by -9.4 uV and its threshold after -0.6 V by +11.4 uV, so the shift between them rose from 0.307 to 0.328 mV and shift_mv moved by 20.8 uV, more than one step. A shift is the difference of two thresholds, each known to half a step, so it can move by up to two steps whenever an estimate moves.

Every estimate is now rounded to the 15.6 uV grid before the first decision, so every probe and every bracket end lies on that grid and a threshold is found in the same bracket whatever its estimate. The same run then gave shift_mv = 0.3125 mV, 5.2 uV from the earlier bench, with every threshold within 10.1 uV of it.
