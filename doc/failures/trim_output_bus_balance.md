# Trim DAC outputs unequal after the diode rows

After the unit diodes were moved into rows between the rows of cells, the extracted trim DAC carried 120.9 fF on outp and 146.5 fF on outn, 81.9 fF and 94.5 fF of it to vss, although both buses had equal spans in every channel.
The order of the two bus tracks alternated with the parity of the row, and every row of cells then had the same parity, so outp always took the track nearer the row and outn the farther one with the longer stubs. The left cells were also geometric mirrors of the right ones, so outn's switch was the outer one in every cell.
The order now alternates from one bus channel to the next, and the left cells mirror the right ones with outp and outn exchanged. Both outputs then carried 133.2 fF, with 89.3 fF and 87.9 fF to vss.
