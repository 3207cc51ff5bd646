* Reference netlist of the interpolator's MIM bank, written by hand from its
* intent: C of eight cap_mim_m3_1 units of 5.4 um by 5.4 um on RAMP, eight
* CBIAS slices CB0 to CB7 of one unit each, and 24 dummy units around them.
* Every bottom plate is on VSS, and so is every dummy's top plate. The top
* plate comes first, and mult carries a group's unit count to the model's
* mismatch.
.subckt mim_bank RAMP CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 VSS
* integrating capacitor C
XC RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 mult=8 m=8
* CBIAS slices
XS0 CB0 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XS1 CB1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XS2 CB2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XS3 CB3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XS4 CB4 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XS5 CB5 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XS6 CB6 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XS7 CB7 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
* dummy ring
XD VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 mult=24 m=24
.ends mim_bank
