* Reference netlist of the interpolator's reference string, written from its
* intent: 576 identical res_high_po units of 5.73 um by 0.51 um from VSS to
* VDD, 3.125 mV each at 1.8 V. The DAC taps V0 to V32 lie at nodes 223 to
* 255, one unit apart, with VCTRL in the place of V16 at node 239. VBIAS
* lies at node 256 and the mid-supply tap VMID at node 288. Every body is on
* VSS, and the 44 dummies have all three terminals on VSS.
*
* Runs of units are built from runs of 2, 4, 8 and so on, so a run of n units
* is the sum of the powers of two in n.

.subckt unit A B VSS
XR A B VSS sky130_fd_pr__res_high_po_5p73 l=0.51
.ends unit

.subckt run2 A B VSS
X1 A M VSS unit
X2 M B VSS unit
.ends run2

.subckt run4 A B VSS
X1 A M VSS run2
X2 M B VSS run2
.ends run4

.subckt run8 A B VSS
X1 A M VSS run4
X2 M B VSS run4
.ends run8

.subckt run16 A B VSS
X1 A M VSS run8
X2 M B VSS run8
.ends run16

.subckt run32 A B VSS
X1 A M VSS run16
X2 M B VSS run16
.ends run32

.subckt run64 A B VSS
X1 A M VSS run32
X2 M B VSS run32
.ends run64

.subckt run128 A B VSS
X1 A M VSS run64
X2 M B VSS run64
.ends run128

.subckt run256 A B VSS
X1 A M VSS run128
X2 M B VSS run128
.ends run256

.subckt reference_string VSS V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14 V15
+ VCTRL V17 V18 V19 V20 V21 V22 V23 V24 V25 V26 V27 V28 V29 V30 V31 V32 VBIAS VMID VDD
* VSS to V0, 223 units
XA1 VSS A1 VSS run128
XA2 A1 A2 VSS run64
XA3 A2 A3 VSS run16
XA4 A3 A4 VSS run8
XA5 A4 A5 VSS run4
XA6 A5 A6 VSS run2
XA7 A6 V0 VSS unit
* V0 to V32, one unit between neighbouring taps
XB0 V0 V1 VSS unit
XB1 V1 V2 VSS unit
XB2 V2 V3 VSS unit
XB3 V3 V4 VSS unit
XB4 V4 V5 VSS unit
XB5 V5 V6 VSS unit
XB6 V6 V7 VSS unit
XB7 V7 V8 VSS unit
XB8 V8 V9 VSS unit
XB9 V9 V10 VSS unit
XB10 V10 V11 VSS unit
XB11 V11 V12 VSS unit
XB12 V12 V13 VSS unit
XB13 V13 V14 VSS unit
XB14 V14 V15 VSS unit
XB15 V15 VCTRL VSS unit
XB16 VCTRL V17 VSS unit
XB17 V17 V18 VSS unit
XB18 V18 V19 VSS unit
XB19 V19 V20 VSS unit
XB20 V20 V21 VSS unit
XB21 V21 V22 VSS unit
XB22 V22 V23 VSS unit
XB23 V23 V24 VSS unit
XB24 V24 V25 VSS unit
XB25 V25 V26 VSS unit
XB26 V26 V27 VSS unit
XB27 V27 V28 VSS unit
XB28 V28 V29 VSS unit
XB29 V29 V30 VSS unit
XB30 V30 V31 VSS unit
XB31 V31 V32 VSS unit
* V32 to VBIAS, one unit
XC1 V32 VBIAS VSS unit
* VBIAS to VMID, 32 units
XD1 VBIAS VMID VSS run32
* VMID to VDD, 288 units
XE1 VMID E1 VSS run256
XE2 E1 VDD VSS run32
* dummies
XDUMMY VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51 mult=44 m=44
.ends reference_string
