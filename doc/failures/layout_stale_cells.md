# Stale Magic cells merged into a new layout

A rerun of layout/latch.tcl in a folder that held the cells of an earlier run shorted clk, vdd and vss. Magic's `load NAME -force` read the old latch.mag from the folder, and the new wiring was painted over the old.
The scripts now delete every cell's .mag before drawing it, and `make layout` runs each block in its own folder under build/layout.
