* Switched-capacitor V2I of the ramp phase interpolator
*
* v2i VDD VSS PHASE VBIAS SOURCE RAMP
*
* VDD, VSS  supply, 1.8 V
* PHASE     the 500 MHz phase that clocks the counter, through its own buffer
* VBIAS     string tap 256, 0.8 V at 1.8 V
* SOURCE    drain of the sixteen ramp source units of the 1:16 mirror
* RAMP      top plate of C in the MIM bank
*
* The eight CBIAS slices are charged from VFB and emptied to VSS in turn, so
* the V2I branch carries VBIAS x f x CBIAS with f = 500 MHz / 32, and the
* 1:16 mirror copies it to SOURCE. The amplifier holds at VBIAS the level
* that a plate reaches at the end of its charge phase. A ninth MIM unit
* behind a copy of a slice's charge path tracks VFB in every charge phase,
* and a pass switch hands its level on in A2, so the amplifier never sees
* VFB's dip while a slice charges. The amplifier integrates into the
* mirror's gate, whose 2.1 pF filters what ripple reaches SOURCE. At
* power-up a skewed inverter on VFB pulls the gate down until VFB has risen.
*
* Counter and decoder. Two dynamic flip-flops on the rising clock edge make
* a four-state Johnson counter P, whose states A0 to A3 last 2 ns each. Four
* flip-flops on the falling edge make an eight-state Johnson counter Q, which
* advances once in A0 and selects slice i for 8 ns. Slice i charges in A1
* of its selection and empties in A3, so the slices start 4 states of the
* divide-by-32 apart, and the charge and empty phases of a slice are 2 ns
* apart. The selection changes 1 ns from each phase edge.

.subckt v2i VDD VSS PHASE VBIAS SOURCE RAMP

* clock buffer, CLKB clocks Q and CLK clocks P
XBUF1N CLKB PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XBUF1P CLKB PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XBUF2N CLK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XBUF2P CLK CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15

* counter P, states A0 = 00, A1 = 10, A2 = 11, A3 = 01 of (P0, P1)
XP0 P1 CLK P0 VDD VSS dynamic_flip_flop
XP1 P0 CLK P1B VDD VSS dynamic_flip_flop
XP1N P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1P P1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP0N P0B P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0P P0B P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* advance Q in A0
XADVANCE P0 P1 ADVANCE VDD VSS v2i_nor
XADVANCEN ADVANCEB ADVANCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XADVANCEP ADVANCEB ADVANCE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* charge phase in A1, empty phase in A3
XCHARGE P0B P1 CHARGE VDD VSS v2i_nor
XEMPTY P0 P1B EMPTY VDD VSS v2i_nor

* counter Q, Johnson with a correcting first stage
XNEXT0 QB0 Q2 Q3 NEXT0 VDD VSS v2i_aoi
XQ0 NEXT0 Q0 Q0 QB0 ADVANCE ADVANCEB CLKB VDD VSS v2i_stage
XQ1 Q0 Q1 Q1 QB1 ADVANCE ADVANCEB CLKB VDD VSS v2i_stage
XQ2 Q1 Q2 Q2 QB2 ADVANCE ADVANCEB CLKB VDD VSS v2i_stage
XQ3 Q2 Q3 Q3 QB3 ADVANCE ADVANCEB CLKB VDD VSS v2i_stage

* slice selects
XSELECT0 Q0 Q3 SELECT0 VDD VSS v2i_nor
XSELECT1 QB0 Q1 SELECT1 VDD VSS v2i_nor
XSELECT2 QB1 Q2 SELECT2 VDD VSS v2i_nor
XSELECT3 QB2 Q3 SELECT3 VDD VSS v2i_nor
XSELECT4 QB0 QB3 SELECT4 VDD VSS v2i_nor
XSELECT5 Q0 QB1 SELECT5 VDD VSS v2i_nor
XSELECT6 Q1 QB2 SELECT6 VDD VSS v2i_nor
XSELECT7 Q2 QB3 SELECT7 VDD VSS v2i_nor

* slice switches
XSLICE0 VFB CB0 CHARGE EMPTY SELECT0 VSS v2i_switches
XSLICE1 VFB CB1 CHARGE EMPTY SELECT1 VSS v2i_switches
XSLICE2 VFB CB2 CHARGE EMPTY SELECT2 VSS v2i_switches
XSLICE3 VFB CB3 CHARGE EMPTY SELECT3 VSS v2i_switches
XSLICE4 VFB CB4 CHARGE EMPTY SELECT4 VSS v2i_switches
XSLICE5 VFB CB5 CHARGE EMPTY SELECT5 VSS v2i_switches
XSLICE6 VFB CB6 CHARGE EMPTY SELECT6 VSS v2i_switches
XSLICE7 VFB CB7 CHARGE EMPTY SELECT7 VSS v2i_switches

* track VFB in every charge phase on a copy of a slice's charge path and
* plate, so that the tracked level lags VFB and takes the same switch charge
* as a plate, then pass it on in A2
XPASSPHASE P0B P1B PASSPHASE VDD VSS v2i_nor
XTRACKFILL VFB VDD TRACKING VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XTRACK TRACKING CHARGE TRACKED VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XTRACKHOLD TRACKED VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XPASS TRACKED PASSPHASE SAMPLE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHOLD VSS SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5
XRESERVOIR VSS VFB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3

* amplifier, output into the mirror's gate, biased by a copy of the branch
XINPUT SENSE SAMPLE TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XREFERENCE GATE VBIAS TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XLOADSENSE SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
XLOADOUT GATE SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
XTAIL TAIL GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5

* start-up, pull the mirror's gate down while VFB is low
XKICKP KICK VFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XKICKN KICK VFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XKICK GATE KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* mirror and bank
XMIRROR VFB GATE SOURCE VDD pfet_mirror_1to16
XBANK RAMP CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 VSS mim_bank

.ends v2i

* Two-input NOR
.subckt v2i_nor A B Y VDD VSS
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends v2i_nor

* Y = not (A1 and A2 or B)
.subckt v2i_aoi A1 A2 B Y VDD VSS
XPA1 MID A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPA2 MID A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNA1 Y A1 STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNA2 STACK A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends v2i_aoi

* Johnson stage that takes NEXT when ADVANCE is high and keeps Q otherwise
.subckt v2i_stage NEXT KEEP Q QB ADVANCE ADVANCEB CLK VDD VSS
XNEXTN NEXT ADVANCE D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNEXTP NEXT ADVANCEB D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKEEPN KEEP ADVANCEB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKEEPP KEEP ADVANCE D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XFLOP D CLK QB VDD VSS dynamic_flip_flop
XINVN Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINVP Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends v2i_stage

* Switches of one CBIAS slice. The select switches sit on the VFB and VSS
* sides and the phase switches on the plate, so that only the plate and the
* phase switches' plate sides are charged and emptied. The node between the
* select and the charge switch shares its charge with the plate outside the
* slice's selection, and returns it from VFB in the next, so it draws no
* charge of its own.
.subckt v2i_switches VFB PLATE CHARGE EMPTY SELECT VSS
XFILL VFB SELECT CHARGING VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XCHARGE CHARGING CHARGE PLATE VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XEMPTY PLATE EMPTY EMPTYING VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDRAIN EMPTYING SELECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends v2i_switches
