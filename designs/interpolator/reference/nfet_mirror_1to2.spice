* Reference netlist of the NMOS 1:2 mirror, written by hand from its intent:
* the generator's second pattern, B A B in a dummy ring, units of two
* fingers of 2 um by 1 um, sources and bodies on VSS
.subckt nfet_mirror_1to2 REF GATE OUT VSS
* reference, one unit of two fingers
XREF REF GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2
* output, two units of two fingers
XOUT OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4
* dummies, the twelve units of the ring about the 1 by 3 core
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=24 m=24
.ends nfet_mirror_1to2
