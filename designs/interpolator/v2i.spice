* Switched-capacitor V2I of the ramp phase interpolator
*
* v2i VDD VSS VDD_COUNTER PHASE VBIAS SOURCE RAMP
*
* VDD, VSS     supply, 1.8 V
* VDD_COUNTER  supply of the divide-by-32, its decoder and clock buffer,
*              tied to VDD in the block and kept apart so that a bench
*              can read the counter's current
* PHASE        the 500 MHz phase that clocks the counter, through its own buffer
* VBIAS        string tap 256, 0.8 V at 1.8 V
* SOURCE       drain of the sixteen ramp source units of the 1:16 mirror
* RAMP         top plate of C in the MIM bank
*
* The eight CBIAS slices are charged from VFB and emptied to VSS in turn, so
* the V2I branch carries VBIAS x f x CBIAS with f = 500 MHz / 32, and the
* 1:16 mirror copies it to SOURCE. Slice i charges for 7 ns in window i of
* the eight 8 ns windows, hands its level to the amplifier's input SAMPLE in
* window i + 1, and is emptied in window i + 4. Two reference plates are
* charged from VBIAS and handed to the other input in the same pattern, so
* that both inputs see the same switch charge. The amplifier integrates the
* difference into the mirror's gate, whose 2.1 pF is the loop's integrator.
*
* Counter and decoder. B0 divides the clock by two and B1 divides B0 by two,
* so (B1, B0) steps through four states of 2 ns. The pass phase is the second
* half of the state in which both are high, and the charge phase is the rest
* of the 8 ns window, with a gap between them. An eight-state Johnson counter
* Q advances on the pass phase and selects the window, and a divider ODD
* marks the odd windows for the reference plates. Only B0 runs at 500 MHz.

.subckt v2i VDD VSS VDD_COUNTER PHASE VBIAS SOURCE RAMP

* clock buffer
XBUF1 CLKB PHASE VDD_COUNTER VSS v2i_inv
XBUF2 CLK CLKB VDD_COUNTER VSS v2i_inv

* divide by two twice: B0 toggles on CLK, B1 on the fall of B0
XB0 B0B CLK B0B VDD_COUNTER VSS dynamic_flip_flop
XB0I B0 B0B VDD_COUNTER VSS v2i_inv
XB1 B1B B0B B1B VDD_COUNTER VSS dynamic_flip_flop
XB1I B1 B1B VDD_COUNTER VSS v2i_inv

* pass phase in the second half of state 3, charge phase outside it, with gaps
XPASSRAW B1B B0B CLK PASSRAW VDD_COUNTER VSS v2i_nor3
XPASSRAWB PASSRAWB PASSRAW VDD_COUNTER VSS v2i_inv
XPASSGATE PASSRAWB CHARGEDELAYED PASS VDD_COUNTER VSS v2i_nor
XCHARGEGATE PASSRAW PASSDELAYED CHARGE VDD_COUNTER VSS v2i_nor
XPASSDELAY1 PASSDELAYEDB PASS VDD_COUNTER VSS v2i_inv
XPASSDELAY2 PASSDELAYED PASSDELAYEDB VDD_COUNTER VSS v2i_inv
XCHARGEDELAY1 CHARGEDELAYEDB CHARGE VDD_COUNTER VSS v2i_inv
XCHARGEDELAY2 CHARGEDELAYED CHARGEDELAYEDB VDD_COUNTER VSS v2i_inv
XCHARGEB CHARGEB CHARGE VDD_COUNTER VSS v2i_inv m=2

* counter Q, Johnson with a correcting first stage, and the window parity.
* Their flip-flops' outputs float for 7 ns of each 8 while PASS is low, so
* each drives one inverter only, and the decoders read the inverters, which
* keeps the decoders' edges from pushing a held output past a rail.
XNEXT0 NQ0 Q2 Q3 NEXT0 VDD_COUNTER VSS v2i_aoi
XQ0 NEXT0 PASS QB0 VDD_COUNTER VSS dynamic_flip_flop
XQ0I Q0 QB0 VDD_COUNTER VSS v2i_inv
XQ0N NQ0 Q0 VDD_COUNTER VSS v2i_inv
XQ1 Q0 PASS QB1 VDD_COUNTER VSS dynamic_flip_flop
XQ1I Q1 QB1 VDD_COUNTER VSS v2i_inv
XQ1N NQ1 Q1 VDD_COUNTER VSS v2i_inv
XQ2 Q1 PASS QB2 VDD_COUNTER VSS dynamic_flip_flop
XQ2I Q2 QB2 VDD_COUNTER VSS v2i_inv
XQ2N NQ2 Q2 VDD_COUNTER VSS v2i_inv
XQ3 Q2 PASS QB3 VDD_COUNTER VSS dynamic_flip_flop
XQ3I Q3 QB3 VDD_COUNTER VSS v2i_inv
XQ3N NQ3 Q3 VDD_COUNTER VSS v2i_inv
XODD ODDHELD PASS ODDHELD VDD_COUNTER VSS dynamic_flip_flop
XEVEN EVEN ODDHELD VDD_COUNTER VSS v2i_inv
XODDI ODD EVEN VDD_COUNTER VSS v2i_inv

* window selects, and each slice's charge phase inside its window
XSELECT0 Q0 Q3 SELECT0 VDD_COUNTER VSS v2i_nor
XSELECT1 NQ0 Q1 SELECT1 VDD_COUNTER VSS v2i_nor
XSELECT2 NQ1 Q2 SELECT2 VDD_COUNTER VSS v2i_nor
XSELECT3 NQ2 Q3 SELECT3 VDD_COUNTER VSS v2i_nor
XSELECT4 NQ0 NQ3 SELECT4 VDD_COUNTER VSS v2i_nor
XSELECT5 Q0 NQ1 SELECT5 VDD_COUNTER VSS v2i_nor
XSELECT6 Q1 NQ2 SELECT6 VDD_COUNTER VSS v2i_nor
XSELECT7 Q2 NQ3 SELECT7 VDD_COUNTER VSS v2i_nor
XCHARGE0 Q0 Q3 CHARGEB CHARGE0 VDD_COUNTER VSS v2i_nor3
XCHARGE1 NQ0 Q1 CHARGEB CHARGE1 VDD_COUNTER VSS v2i_nor3
XCHARGE2 NQ1 Q2 CHARGEB CHARGE2 VDD_COUNTER VSS v2i_nor3
XCHARGE3 NQ2 Q3 CHARGEB CHARGE3 VDD_COUNTER VSS v2i_nor3
XCHARGE4 NQ0 NQ3 CHARGEB CHARGE4 VDD_COUNTER VSS v2i_nor3
XCHARGE5 Q0 NQ1 CHARGEB CHARGE5 VDD_COUNTER VSS v2i_nor3
XCHARGE6 Q1 NQ2 CHARGEB CHARGE6 VDD_COUNTER VSS v2i_nor3
XCHARGE7 Q2 NQ3 CHARGEB CHARGE7 VDD_COUNTER VSS v2i_nor3
XCHARGEREFA ODD CHARGEB CHARGEREFA VDD_COUNTER VSS v2i_nor
XCHARGEREFB EVEN CHARGEB CHARGEREFB VDD_COUNTER VSS v2i_nor

* slices: charge in window i, pass to SAMPLE in window i + 1, empty in window i + 4
XSLICE0 VFB CB0 SAMPLE CHARGE0 SELECT1 SELECT4 VSS v2i_switches
XSLICE1 VFB CB1 SAMPLE CHARGE1 SELECT2 SELECT5 VSS v2i_switches
XSLICE2 VFB CB2 SAMPLE CHARGE2 SELECT3 SELECT6 VSS v2i_switches
XSLICE3 VFB CB3 SAMPLE CHARGE3 SELECT4 SELECT7 VSS v2i_switches
XSLICE4 VFB CB4 SAMPLE CHARGE4 SELECT5 SELECT0 VSS v2i_switches
XSLICE5 VFB CB5 SAMPLE CHARGE5 SELECT6 SELECT1 VSS v2i_switches
XSLICE6 VFB CB6 SAMPLE CHARGE6 SELECT7 SELECT2 VSS v2i_switches
XSLICE7 VFB CB7 SAMPLE CHARGE7 SELECT0 SELECT3 VSS v2i_switches

* reference plates, charged from VBIAS and passed like the slices
XREFERENCEA VBIAS REFA REFSAMPLE CHARGEREFA ODD VSS v2i_reference
XREFERENCEB VBIAS REFB REFSAMPLE CHARGEREFB EVEN VSS v2i_reference

* VFB's own capacitance keeps its rise in the 1 ns gap within the units' headroom
XRESERVOIR VSS VFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2

* hold VBIAS against the reference plates' switch edges, which would kick a
* bare string tap by 0.1 V
XVBIASHOLD VSS VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8

* amplifier into the mirror's gate
XAMPLIFIER SAMPLE REFSAMPLE GATE VBIAS KICK VDD VSS v2i_amplifier

* start-up: pull the gate down until a replica unit on it carries the
* reference current, then latch off; re-arm while SAMPLE is near VSS
XREPLICA KICKSENSE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XKICKON KICKTOP KICKSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XKICKREARM KICKTOP REARMB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XKICKRESISTOR KICKTOP KICKREFERENCE VSS sky130_fd_pr__res_high_po_0p35 l=600
XKICKDIODE KICKREFERENCE KICKREFERENCE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XKICKSINK KICKSENSE KICKREFERENCE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XKICKINV KICK KICKSENSE VDD VSS v2i_inv
XKICK GATE KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XREARMN REARM SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XREARMP REARM SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XREARMINV REARMB REARM VDD VSS v2i_inv

* a matching detector load on the reference input
XREARMDUMMYN REARMDUMMY REFSAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XREARMDUMMYP REARMDUMMY REFSAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1

* mirror and bank
XMIRROR VFB GATE SOURCE VDD pfet_mirror_1to16
XBANK RAMP CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 VSS mim_bank

.ends v2i

* Inverter
.subckt v2i_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends v2i_inv

* Two-input NOR
.subckt v2i_nor A B Y VDD VSS
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends v2i_nor

* Three-input NOR, C nearest the output
.subckt v2i_nor3 A B C Y VDD VSS
XPA TOP A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPB MID B TOP VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPC Y C MID VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends v2i_nor3

* Y = not (A1 and A2 or B)
.subckt v2i_aoi A1 A2 B Y VDD VSS
XPA1 MID A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPA2 MID A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNA1 Y A1 STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNA2 STACK A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends v2i_aoi

* Switches of one CBIAS slice: charge from VFB, pass to SAMPLE, empty to VSS
.subckt v2i_switches VFB PLATE SAMPLE CHARGE PASS EMPTY VSS
XCHARGE VFB CHARGE PLATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPASS PLATE PASS SAMPLE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEMPTY PLATE EMPTY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends v2i_switches

* Reference plate: a slice's MIM unit and switches, charged from VBIAS
.subckt v2i_reference VBIAS PLATE SAMPLE CHARGE PASS VSS
XCHARGE VBIAS CHARGE PLATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPASS PLATE PASS SAMPLE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPLATE PLATE VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
.ends v2i_reference

* Amplifier of the V2I: a pfet pair folded onto copies of the mirror unit
*
* P1 and P2 are the mirror unit's length-to-current density at 1 by 20 um,
* and the bias is a copy of the same device on OUT, so at balance D1 sits at
* OUT's level and N1 and N2 see the same drain voltage at every corner. That
* removes the offset that a load at another level would leave. N1 and N2
* are a little wider than NB to set D1 on OUT, since NB's own drain sits
* about 0.3 V higher. START presets NB from PRESET while the start-up kick
* runs, because NB's gate capacitance would take a microsecond to charge
* from the copy alone.
.subckt v2i_amplifier SAMPLE REFERENCE OUT PRESET START VDD VSS
XCOPY NB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=4
XPRESET PRESETNODE PRESET VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPRESETSWITCH NB START PRESETNODE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=2
XTAILBIAS PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2
XTAIL TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2
XIN1 D1 SAMPLE TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4
XIN2 OUT REFERENCE TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4
XP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=2
XP2 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=2
XN1 D1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8.22 l=4 m=2
XN2 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=8.22 l=4 m=2
.ends v2i_amplifier
