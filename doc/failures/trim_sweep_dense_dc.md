# Trim sweep too slow under the sign-off simulator settings

The first trim sweep found each code's null on a 241-point DC sweep of 120 mV, 33 sweeps a run.
It took 18 s outside sign-off but 7 to 11 minutes a run under sign-off, whose ngspice runs in HSPICE compatibility mode (ngbehavior=hsa), where each point took about 80 Newton iterations and often gmin stepping, against 4 without the mode.
The slow points come with the steering switches of the unit cells. Without the outn switches the sweep ran at the normal rate, and wider or longer switches did not help.
The bench now sweeps 7 points 3 mV either side of the previous code's null, and falls back to an 81-point sweep only where that window misses, which takes 15 s a run at tt under sign-off.
Later timing showed that each point of a DC sweep took 40 to 60 Newton iterations under the HSPICE mode, while an operating point after an alter of the input source took about 35. The bench now finds each code's offset by secant steps on operating points, starting from the offset predicted from the previous two codes, which takes 36 to 39 operating points and 4 to 5 s a run at ss_cold and ss_hot, and gives the same steps and reach within 0.3 uV.
