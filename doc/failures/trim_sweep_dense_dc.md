# Trim sweep too slow under the sign-off simulator settings

The first trim sweep found each code's null on a 241-point DC sweep of 120 mV, 33 sweeps a run.
It took 18 s outside sign-off but 7 to 11 minutes a run under sign-off, whose ngspice runs in HSPICE compatibility mode (ngbehavior=hsa), where each point took about 80 Newton iterations and often gmin stepping, against 4 without the mode.
The slow points come with the steering switches of the unit cells. Without the outn switches the sweep ran at the normal rate, and wider or longer switches did not help.
The bench now sweeps 7 points 3 mV either side of the previous code's null, and falls back to an 81-point sweep only where that window misses, which takes 15 s a run at tt under sign-off.
