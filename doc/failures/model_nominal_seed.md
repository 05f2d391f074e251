# Model bench stopped on a run without mismatch

The first ramp bench was a separate bench read by no row, so signoff ran it once at tt without mismatch and handed it an empty SIGNOFF_SEED. The bench took the seed of the model's noise draws from SIGNOFF_SEED and stopped with "SIGNOFF_SEED = '' is not a whole number".
A run without mismatch has no sample to follow, so its noise draws now start from a fixed seed of 1, which the record's title line states. A missing SIGNOFF_SEED still stops the bench, because it means the bench was not started by signoff.
The ramp then moved into the model bench itself (MODEL_RECORDS=sine,ramp), so that it runs on the mismatch samples of the model_sndr row, and the separate bench was dropped.
