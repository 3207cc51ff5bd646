* MIM leaf bench: extracted plate capacitance against the plain kit capacitor
*
* An AC source of 1 V at 1 MHz drives each MIM cell twice. In the plate run
* the top plate is driven and the bottom plate is held at ground through a
* sense source, whose current is the plate capacitance alone. In the bottom
* run the bottom plate is driven through a sense source and the top plate is
* held at ground, so the sense current less the plate current is the bottom
* plate's capacitance to the substrate. The same kit capacitor, written with
* the netlister's own line, gets the plate run. At 1 MHz the wiring's
* resistance turns no current's phase by more than 1e-9 rad.

Vdrive drive 0 dc 0 ac 1

* mim_w5p4_l5p4
Vplate_mim_w5p4_l5p4 pb_mim_w5p4_l5p4 0 0
Xplate_mim_w5p4_l5p4 drive pb_mim_w5p4_l5p4 mim_w5p4_l5p4
Vkit_mim_w5p4_l5p4 kb_mim_w5p4_l5p4 0 0
Xkit_mim_w5p4_l5p4 drive kb_mim_w5p4_l5p4 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
Vbottom_mim_w5p4_l5p4 drive bb_mim_w5p4_l5p4 0
Vtop_mim_w5p4_l5p4 bt_mim_w5p4_l5p4 0 0
Xbottom_mim_w5p4_l5p4 bt_mim_w5p4_l5p4 bb_mim_w5p4_l5p4 mim_w5p4_l5p4

* mim_w10_l6
Vplate_mim_w10_l6 pb_mim_w10_l6 0 0
Xplate_mim_w10_l6 drive pb_mim_w10_l6 mim_w10_l6
Vkit_mim_w10_l6 kb_mim_w10_l6 0 0
Xkit_mim_w10_l6 drive kb_mim_w10_l6 sky130_fd_pr__cap_mim_m3_1 w=10 l=6
Vbottom_mim_w10_l6 drive bb_mim_w10_l6 0
Vtop_mim_w10_l6 bt_mim_w10_l6 0 0
Xbottom_mim_w10_l6 bt_mim_w10_l6 bb_mim_w10_l6 mim_w10_l6

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let c_cell = abs(imag(i(Vplate_mim_w5p4_l5p4))) / omega * 1e15
let c_kit = abs(imag(i(Vkit_mim_w5p4_l5p4))) / omega * 1e15
let c_ratio = c_cell / c_kit
let c_bottom = (abs(imag(i(Vbottom_mim_w5p4_l5p4))) - abs(imag(i(Vtop_mim_w5p4_l5p4)))) / omega * 1e15
echo "c_cell_mim_w5p4_l5p4 = $&c_cell"
echo "c_kit_mim_w5p4_l5p4 = $&c_kit"
echo "c_ratio_mim_w5p4_l5p4 = $&c_ratio"
echo "c_bottom_mim_w5p4_l5p4 = $&c_bottom"
let c_cell = abs(imag(i(Vplate_mim_w10_l6))) / omega * 1e15
let c_kit = abs(imag(i(Vkit_mim_w10_l6))) / omega * 1e15
let c_ratio = c_cell / c_kit
let c_bottom = (abs(imag(i(Vbottom_mim_w10_l6))) - abs(imag(i(Vtop_mim_w10_l6)))) / omega * 1e15
echo "c_cell_mim_w10_l6 = $&c_cell"
echo "c_kit_mim_w10_l6 = $&c_kit"
echo "c_ratio_mim_w10_l6 = $&c_ratio"
echo "c_bottom_mim_w10_l6 = $&c_bottom"
.endc
.end
