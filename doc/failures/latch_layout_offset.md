# Drawn latch offset from unequal wiring

The first drawn latch ran sp and sn to one column each, on the left and on the right, and the cross-coupled gates crossed the centre line on two tracks of one channel. Its extracted netlist carried 16.5 fF on sp against 17.7 fF on sn and 0.55 fF from clk to xp against 0.04 fF to xn, and benches/latch.sp at tt (extracted) kept outp high with -0.1 mV at its input.
A crossover that exchanged the two tracks at the centre line brought the totals within 0.1 fF, but the latch still failed in one direction or the other. The bench decides 0.1 mV, so even the split of one net's wiring between vdd and vss (8.6 fF and 6.4 fF on sp, the reverse on sn) was enough to tip it, while each total matched.
sp, sn, outp, outn, clk, tail and the rails are now routed as two halves, each to a column on its own side, and the halves are joined by tie tracks below the cross-coupled row with a rail on either side of each pair. Every wiring capacitance then matches its mirror within 0.05 fF, and the bench decides both signs at tt (extracted, 2.24 ns).

With the set-reset pair drawn next to the cross-coupled rows, the extracted latch still kept outp low at ff_cold for +0.1 mV at the high common mode, although every wiring capacitance matched its mirror within 0.1 aF. outp and outn couple to sp and sn (0.49 fF and 0.86 fF, crossed), and both outputs move while a decision regenerates, so the held state kicks sp and sn unequally. The set-reset pair now sits in the bottom rows, away from sp and sn, whose coupling to outp, outn, setb and rstb is below 0.01 fF, and the bench decides both signs at every corner (extracted).
