* Reference netlist of the interdigitated nfet pair, written by hand from
* its intent: a 1:1 mirror whose reference A is diode connected, output B,
* in the row D A B A B D of two-finger 2 um by 1 um units, body on VSS
.subckt nfet_pair_interdigitated GATE OUT VSS
* reference side, two units of two fingers
XREF GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4
* output side, two units of two fingers
XOUT OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4
* end dummies, one unit at each end
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4
.ends nfet_pair_interdigitated
