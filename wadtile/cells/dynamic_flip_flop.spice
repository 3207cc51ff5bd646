* Dynamic flip-flop, true single-phase clock, inverted output
*
* dynamic_flip_flop D CLK QB VDD VSS
*
* D     data input
* CLK   clock, positive edge
* QB    output, not D as sampled at the last rising edge of CLK
* VDD   supply and pfet bodies
* VSS   ground and nfet bodies
*
* Nine devices in three stages on one clock. While CLK is low, stage 1 puts
* not D on n1, stage 2 precharges n2 high and QB holds its level. At the
* rising edge n2 evaluates to D and stage 3 drives QB to not D. While CLK is
* high, a change of D no longer reaches n2, so QB holds not D until the next
* rising edge.
*
* QB floats while CLK is low, and n1 or n2 floats while CLK is high, so the
* cell needs a running clock. It is sized for 500 MHz, one 2 ns period.

.subckt dynamic_flip_flop D CLK QB VDD VSS

* stage 1, not D onto n1 while CLK is low
XM1 m1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM2 n1 CLK m1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM3 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 2, precharge n2 while CLK is low
XM4 n2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM5 n2 n1 m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XM6 m2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15

* stage 3, not n2 onto QB while CLK is high
* With QB high and D low, QB is pulled down at each rising edge until n2
* has fallen. The stage-3 nfets are therefore narrow and M6 is wide, which
* keeps that dip near 0.2 V on a load of 5 fF. A smaller load dips deeper.
XM7 QB n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XM8 QB CLK m3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM9 m3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends dynamic_flip_flop
