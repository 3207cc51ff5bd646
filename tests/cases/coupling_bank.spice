* Hand-made MIM bank for the coupling check, written in the form of Magic's
* flat ext2spice output with resistance extraction. RAMP, CB0 and CB1 are
* split into pieces joined by R lines, and CB2 is fully shielded.
*
* Couplings to RAMP, added by hand in fF
*   CB0  0.22472 (Cw0) + 0.031 (Cw1) + 2 x 0.01 (Cw2) = 0.27572
*   CB1  0.31 (Cw3) + 0.05 (Cw4)                     = 0.36
*   CB2  none                                        = 0
.subckt mim_bank RAMP CB0 CB1 CB2 VSS
X0 RAMP__label1xn0 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
X1 net_148_5_90_35 VSS sky130_fd_pr__cap_mim_m3_1
+ w=5.4 l=5.4
X2 CB0__label4xn0 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
X3 net_90_12_4_8 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
X4 CB2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
Rw0 RAMP RAMP__label1xn0 23.2337
Rw1 RAMP__label1xn0 net_148_5_90_35 0.387488
Rw2 CB0 CB0__label4xn0 0.35
Rw3 CB0__label4xn0 a_3_7# 1.2k
Rw4 net_90_12_4_8 CB1 18.4
* slice to RAMP couplings
Cw0 RAMP__label1xn0 CB0__label4xn0 2.2472e-16
Cw1 net_148_5_90_35 a_3_7# 0.031f
Cw2 a_3_7# RAMP 0.01fF m=2
Cw3 net_90_12_4_8 net_148_5_90_35 3.1e-16
Cw4 CB1 RAMP__label1xn0
+ 0.05f
* within one net, between slices, to VSS and to a piece on no port
Cw5 RAMP net_148_5_90_35 1.2f
Cw6 CB0__label4xn0 net_90_12_4_8 0.5f
Cw7 RAMP VSS 1.68253e-16
Cw8 CB0 VSS 1.68253e-16
Cw9 net_90_12_4_8 VSS 0.9f
Cw10 CB2 VSS 2.1f
Cw11 a_41_7# RAMP__label1xn0 0.02f
.ends
.end
