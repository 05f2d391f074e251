# Whole-converter bench past its time-out

The first converter run at tt (schematic) had not finished after 30 minutes. The deck asked for `.tran 0.1n`, which also caps the largest step at 0.1 ns, so every nanosecond of the 9.25 us record took ten time points of about 55 ms each, and the expansion of some 2,500 kit MOSFET subcircuits took another 2.5 minutes.
The largest step is now 1 ns, which let a 300 ns trial run take 468 time points instead of 3,083, and the logic was trimmed from 163 to 125 kit cells by letting the trial register hold the result.
