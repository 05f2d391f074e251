# Logic outputs past a 3 ns budget at the slow corner

The first constraints gave every output of the logic 3 ns from the clock edge that launches it. After the stock flow, drive_n[9] arrived 0.31 ns late at ss_n40C_1v60 with the 5% derate (OpenSTA on the routed design with that Liberty alone), and drive_p[9] and enable were 0.23 and 0.14 ns late. The path (the clock tree, the clock-to-output of a set flip-flop, an inverter and the output buffer) took 3.06 ns against 2.75 ns left after the clock uncertainty, and the flow's repair did not close it.
The budget is now 4 ns. The array then keeps 27 ns of its half cycle, nine time constants of 3 ns, which leaves 0.15 mV of a 1.2 V step. With it the worst setup slack at ss_n40C_1v60 is 0.33 ns.
