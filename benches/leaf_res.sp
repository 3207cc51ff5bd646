* Resistor leaf bench: extracted segment resistance against the plain kit resistor
*
* Each ringed resistor cell and the same kit resistor, written with the
* netlister's own line, carry vtest from R0 to R1 with the body at ground.
* The deck prints both resistances and their ratio. The kit's model has no
* voltage coefficient, so one small bias serves.

.param vtest = 0.1
Vtest top 0 {vtest}

* res_high_po_w0p35_l2
Vcell_res_high_po_w0p35_l2 top cp_res_high_po_w0p35_l2 0
Xcell_res_high_po_w0p35_l2 cp_res_high_po_w0p35_l2 0 0 res_high_po_w0p35_l2_ringed
Vkit_res_high_po_w0p35_l2 top kp_res_high_po_w0p35_l2 0
Xkit_res_high_po_w0p35_l2 kp_res_high_po_w0p35_l2 0 0 sky130_fd_pr__res_high_po_0p35 l=2

* res_high_po_w0p69_l2
Vcell_res_high_po_w0p69_l2 top cp_res_high_po_w0p69_l2 0
Xcell_res_high_po_w0p69_l2 cp_res_high_po_w0p69_l2 0 0 res_high_po_w0p69_l2_ringed
Vkit_res_high_po_w0p69_l2 top kp_res_high_po_w0p69_l2 0
Xkit_res_high_po_w0p69_l2 kp_res_high_po_w0p69_l2 0 0 sky130_fd_pr__res_high_po_0p69 l=2

* res_high_po_w1p41_l1p5
Vcell_res_high_po_w1p41_l1p5 top cp_res_high_po_w1p41_l1p5 0
Xcell_res_high_po_w1p41_l1p5 cp_res_high_po_w1p41_l1p5 0 0 res_high_po_w1p41_l1p5_ringed
Vkit_res_high_po_w1p41_l1p5 top kp_res_high_po_w1p41_l1p5 0
Xkit_res_high_po_w1p41_l1p5 kp_res_high_po_w1p41_l1p5 0 0 sky130_fd_pr__res_high_po_1p41 l=1.5

* res_high_po_w2p85_l0p65
Vcell_res_high_po_w2p85_l0p65 top cp_res_high_po_w2p85_l0p65 0
Xcell_res_high_po_w2p85_l0p65 cp_res_high_po_w2p85_l0p65 0 0 res_high_po_w2p85_l0p65_ringed
Vkit_res_high_po_w2p85_l0p65 top kp_res_high_po_w2p85_l0p65 0
Xkit_res_high_po_w2p85_l0p65 kp_res_high_po_w2p85_l0p65 0 0 sky130_fd_pr__res_high_po_2p85 l=0.65

* res_high_po_w2p85_l5
Vcell_res_high_po_w2p85_l5 top cp_res_high_po_w2p85_l5 0
Xcell_res_high_po_w2p85_l5 cp_res_high_po_w2p85_l5 0 0 res_high_po_w2p85_l5_ringed
Vkit_res_high_po_w2p85_l5 top kp_res_high_po_w2p85_l5 0
Xkit_res_high_po_w2p85_l5 kp_res_high_po_w2p85_l5 0 0 sky130_fd_pr__res_high_po_2p85 l=5

* res_high_po_w5p73_l1
Vcell_res_high_po_w5p73_l1 top cp_res_high_po_w5p73_l1 0
Xcell_res_high_po_w5p73_l1 cp_res_high_po_w5p73_l1 0 0 res_high_po_w5p73_l1_ringed
Vkit_res_high_po_w5p73_l1 top kp_res_high_po_w5p73_l1 0
Xkit_res_high_po_w5p73_l1 kp_res_high_po_w5p73_l1 0 0 sky130_fd_pr__res_high_po_5p73 l=1

.control
op
let r_cell = 0.1 / i(Vcell_res_high_po_w0p35_l2)
let r_kit = 0.1 / i(Vkit_res_high_po_w0p35_l2)
let r_ratio = r_cell / r_kit
echo "r_cell_res_high_po_w0p35_l2 = $&r_cell"
echo "r_kit_res_high_po_w0p35_l2 = $&r_kit"
echo "r_ratio_res_high_po_w0p35_l2 = $&r_ratio"
let r_cell = 0.1 / i(Vcell_res_high_po_w0p69_l2)
let r_kit = 0.1 / i(Vkit_res_high_po_w0p69_l2)
let r_ratio = r_cell / r_kit
echo "r_cell_res_high_po_w0p69_l2 = $&r_cell"
echo "r_kit_res_high_po_w0p69_l2 = $&r_kit"
echo "r_ratio_res_high_po_w0p69_l2 = $&r_ratio"
let r_cell = 0.1 / i(Vcell_res_high_po_w1p41_l1p5)
let r_kit = 0.1 / i(Vkit_res_high_po_w1p41_l1p5)
let r_ratio = r_cell / r_kit
echo "r_cell_res_high_po_w1p41_l1p5 = $&r_cell"
echo "r_kit_res_high_po_w1p41_l1p5 = $&r_kit"
echo "r_ratio_res_high_po_w1p41_l1p5 = $&r_ratio"
let r_cell = 0.1 / i(Vcell_res_high_po_w2p85_l0p65)
let r_kit = 0.1 / i(Vkit_res_high_po_w2p85_l0p65)
let r_ratio = r_cell / r_kit
echo "r_cell_res_high_po_w2p85_l0p65 = $&r_cell"
echo "r_kit_res_high_po_w2p85_l0p65 = $&r_kit"
echo "r_ratio_res_high_po_w2p85_l0p65 = $&r_ratio"
let r_cell = 0.1 / i(Vcell_res_high_po_w2p85_l5)
let r_kit = 0.1 / i(Vkit_res_high_po_w2p85_l5)
let r_ratio = r_cell / r_kit
echo "r_cell_res_high_po_w2p85_l5 = $&r_cell"
echo "r_kit_res_high_po_w2p85_l5 = $&r_kit"
echo "r_ratio_res_high_po_w2p85_l5 = $&r_ratio"
let r_cell = 0.1 / i(Vcell_res_high_po_w5p73_l1)
let r_kit = 0.1 / i(Vkit_res_high_po_w5p73_l1)
let r_ratio = r_cell / r_kit
echo "r_cell_res_high_po_w5p73_l1 = $&r_cell"
echo "r_kit_res_high_po_w5p73_l1 = $&r_kit"
echo "r_ratio_res_high_po_w5p73_l1 = $&r_ratio"
.endc
.end
