* Phase interpolator, first schematic: the plan's pin table
*
* The subcircuit holds the ports only. Its blocks come with the sizing script
* and the block schematics, and every row of the specification stands open on
* signoff/pending until then.
.subckt interpolator VDD VSS CLK_P CLK_N D[6] D[5] D[4] D[3] D[2] D[1] D[0] OUT
.ends interpolator
