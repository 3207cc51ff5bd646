* Reference netlist of the NMOS 1:16 mirror, written by hand from its
* intent: the replica's reference REF and the ramp sink OUT on one gate,
* units of 2 um by 6 um, one finger each, sources and bodies on VSS
.subckt nfet_mirror_1to16 REF GATE OUT VSS
* reference, one unit carrying 6.25 uA
XREF REF GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 mult=1 m=1
* ramp sink, sixteen units
XOUT OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 mult=16 m=16
* dummies, four in the corners of the 3 by 7 core and 24 in the ring about it
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 mult=28 m=28
.ends nfet_mirror_1to16
