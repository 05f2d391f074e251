# Trim DAC outputs coupled to the unit line

The first drawn trim DAC ran outp to a column beside the unit column on the left and outn to a column beside vref on the right, and each row of cells joined its switches to the columns on a track of the common channel below it. The extracted netlist at tt carried 427.8 fF on outp, 180.3 fF of it to unit, against 295.9 fF on outn, and the preamp bench of crossings/crossings.toml at ff_cold_high (extracted) put the preamp pole at 3.02 MHz, a 52.7 ns settling time constant against the 31 ns of a comparison.
The tracks of a channel are taken in the order of their left ends, and outp and unit both began at the left columns, so outp ran next to unit across every row. Each output track also spanned the row from its own edge column, past diodes that filled every gap between the cells.
The outputs are now bus tracks next to their rows, each between two vss shield tracks, with columns in the spine. The unit diodes moved to rows of their own between the rows of cells, and every cell has its switches at its end nearer the centre line, so a bus track spans only the two inner cells. Each output now carries 130.8 fF with 2.2 fF to unit, and the preamp pole is 5.62 MHz (28.3 ns).

With the buses on neighbouring tracks 1.2 um apart and their columns 0.9 um apart, outp and outn coupled by 70.9 fF, which a differential swing doubles. A vss shield between the two buses, a 1.5 um bus pitch and columns 2 um either side of the centre line brought that to 4.4 fF.

The first split of the rows of cells at the spine put all the diodes of the centre gap on its right, so each row's right half was about 37 um wider than its left, and the block grew from 328 um to 365 um wide. The centre gap's diodes are now shared out on both sides of the spine, and the diode rows are split at their middle.
