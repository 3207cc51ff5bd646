* Reference netlist of the common-centroid pfet pair, written by hand from
* its intent: a differential pair with inputs GA and GB, drains DA and DB
* and a common TAIL, in A B B A over B A A B of two-finger 2 um by 1 um
* units inside a ring of dummies, body on VDD
.subckt pfet_pair_common_centroid DA GA TAIL DB GB VDD
* side A, four units of two fingers
XA DA GA TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=8 m=8
* side B, four units of two fingers
XB DB GB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=8 m=8
* dummy ring, twelve units above and below and four at the row ends
XDUMMY VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=32 m=32
.ends pfet_pair_common_centroid
