* Stand-in for an extracted cells.spice, for tests/test_v2i_post.py
.subckt v2i_stand_in VDD VSS SOURCE
XMIRROR SOURCE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XBANK SOURCE VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 GATE VSS 1.5e-15
.ends v2i_stand_in
