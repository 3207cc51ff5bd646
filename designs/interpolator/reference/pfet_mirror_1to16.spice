* Reference netlist of the PMOS 1:16 mirror, written by hand from its
* intent: the V2I branch device REF and the ramp source OUT on one gate,
* units of 3 um by 5 um, one finger each, sources and bodies on VDD
.subckt pfet_mirror_1to16 REF GATE OUT VDD
* reference, one unit carrying the 6.25 uA of the V2I branch
XREF REF GATE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=5 mult=1 m=1
* ramp source, sixteen units
XOUT OUT GATE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=5 mult=16 m=16
* dummies, four in the corners of the 3 by 7 core and 24 in the ring about it
XDUMMY VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=5 mult=28 m=28
.ends pfet_mirror_1to16
