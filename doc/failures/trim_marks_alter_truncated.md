# Trim bench marks lost to a truncated alter

The trim bench first moved its time marks to the counting edge of each decision by rewriting the PWL of the 0 V mark source with `alter @vmarks[pwl] = [ ... ]`. The 137 corners of one evaluation make a command of about 1,300 characters, and ngspice dropped the end of it. The vector then had an odd number of values, the PWL's times and levels were paired wrongly, and the mark source put 68 V in series with the latch clock. Every decision and the gain at the decision came out wrong (gain 0.023 where 7.97 is right, tt, sample 2, extracted), with no error in the log. Vectors of 200 values (939 characters) were taken whole.

The corners are now written once in the deck, after the first rising edge, and moved to the counting edge by altering the source's PWL delay (`alter @vmarks[td]`), which takes one number. A history without marks has them a second late. The clock was then read back at seven times before and after the counting edge and matched the unaltered deck.
