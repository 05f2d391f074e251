# Trim session without the sign-off simulator settings

The trim bench drives ngspice as a shared library, and its session wrote `set num_threads=1` and `set ngbehavior=hsa` into a .spiceinit that the library never read. Its log said "No compatibility mode selected", and a second, OpenMP thread of the library ran at full load beside the first, so every trim run took two cores (tt, schematic, one mismatch sample, 24 s of CPU in 13.5 s).
The session now sets both variables by command before it loads a deck, and sets OMP_NUM_THREADS to 1 before the library loads. A run then takes one core, and the kit's models are read in the same HSPICE mode as in the deck benches. The mismatch draws follow the parse, so the same seed gives other samples than before.
