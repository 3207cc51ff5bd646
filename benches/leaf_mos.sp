* MOS leaf bench: extracted cell current against the plain kit device
*
* Each ringed MOS cell and the same kit device, written with the netlister's
* own line, sit side by side at three bias points, and the deck prints the
* ratio of their drain currents.
*
* sat   gate set by a diode-connected kit device carrying 10 uA per um of width,
*       drain at 0.9 V from the source, as a mirror or current source runs
* lin   the same gate, drain at 50 mV from the source, as a cascode's lower
*       device or a switch near its on state
* full  1.8 V on gate and drain, where the contacts' resistance shows most
*
* The gate is set by current, not by voltage, so the bias stays at one current
* density at every corner. The bias currents are the bench's own sources.

Vdd vdd 0 {vdd}
.param density = 10u

* drains of the three bias points
Vdn_sat dn_sat 0 0.9
Vdn_lin dn_lin 0 0.05
Vgn_full gn_full 0 1.8
Vdp_sat vdd dp_sat 0.9
Vdp_lin vdd dp_lin 0.05
Vgp_full vdd gp_full 1.8

* nfet_w1_l0p15_f4_c2, 4 um of width
Ibias_nfet_w1_l0p15_f4_c2 vdd g_nfet_w1_l0p15_f4_c2 {4 * density}
Xdiode_nfet_w1_l0p15_f4_c2 g_nfet_w1_l0p15_f4_c2 g_nfet_w1_l0p15_f4_c2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4
Vcell_sat_nfet_w1_l0p15_f4_c2 dn_sat cd_sat_nfet_w1_l0p15_f4_c2 0
Xcell_sat_nfet_w1_l0p15_f4_c2 cd_sat_nfet_w1_l0p15_f4_c2 g_nfet_w1_l0p15_f4_c2 0 0 nfet_w1_l0p15_f4_c2_ringed
Vkit_sat_nfet_w1_l0p15_f4_c2 dn_sat kd_sat_nfet_w1_l0p15_f4_c2 0
Xkit_sat_nfet_w1_l0p15_f4_c2 kd_sat_nfet_w1_l0p15_f4_c2 g_nfet_w1_l0p15_f4_c2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4
Vcell_lin_nfet_w1_l0p15_f4_c2 dn_lin cd_lin_nfet_w1_l0p15_f4_c2 0
Xcell_lin_nfet_w1_l0p15_f4_c2 cd_lin_nfet_w1_l0p15_f4_c2 g_nfet_w1_l0p15_f4_c2 0 0 nfet_w1_l0p15_f4_c2_ringed
Vkit_lin_nfet_w1_l0p15_f4_c2 dn_lin kd_lin_nfet_w1_l0p15_f4_c2 0
Xkit_lin_nfet_w1_l0p15_f4_c2 kd_lin_nfet_w1_l0p15_f4_c2 g_nfet_w1_l0p15_f4_c2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4
Vcell_full_nfet_w1_l0p15_f4_c2 vdd cd_full_nfet_w1_l0p15_f4_c2 0
Xcell_full_nfet_w1_l0p15_f4_c2 cd_full_nfet_w1_l0p15_f4_c2 gn_full 0 0 nfet_w1_l0p15_f4_c2_ringed
Vkit_full_nfet_w1_l0p15_f4_c2 vdd kd_full_nfet_w1_l0p15_f4_c2 0
Xkit_full_nfet_w1_l0p15_f4_c2 kd_full_nfet_w1_l0p15_f4_c2 gn_full 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4

* nfet_w2_l1_f2_c2, 4 um of width
Ibias_nfet_w2_l1_f2_c2 vdd g_nfet_w2_l1_f2_c2 {4 * density}
Xdiode_nfet_w2_l1_f2_c2 g_nfet_w2_l1_f2_c2 g_nfet_w2_l1_f2_c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2
Vcell_sat_nfet_w2_l1_f2_c2 dn_sat cd_sat_nfet_w2_l1_f2_c2 0
Xcell_sat_nfet_w2_l1_f2_c2 cd_sat_nfet_w2_l1_f2_c2 g_nfet_w2_l1_f2_c2 0 0 nfet_w2_l1_f2_c2_ringed
Vkit_sat_nfet_w2_l1_f2_c2 dn_sat kd_sat_nfet_w2_l1_f2_c2 0
Xkit_sat_nfet_w2_l1_f2_c2 kd_sat_nfet_w2_l1_f2_c2 g_nfet_w2_l1_f2_c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2
Vcell_lin_nfet_w2_l1_f2_c2 dn_lin cd_lin_nfet_w2_l1_f2_c2 0
Xcell_lin_nfet_w2_l1_f2_c2 cd_lin_nfet_w2_l1_f2_c2 g_nfet_w2_l1_f2_c2 0 0 nfet_w2_l1_f2_c2_ringed
Vkit_lin_nfet_w2_l1_f2_c2 dn_lin kd_lin_nfet_w2_l1_f2_c2 0
Xkit_lin_nfet_w2_l1_f2_c2 kd_lin_nfet_w2_l1_f2_c2 g_nfet_w2_l1_f2_c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2
Vcell_full_nfet_w2_l1_f2_c2 vdd cd_full_nfet_w2_l1_f2_c2 0
Xcell_full_nfet_w2_l1_f2_c2 cd_full_nfet_w2_l1_f2_c2 gn_full 0 0 nfet_w2_l1_f2_c2_ringed
Vkit_full_nfet_w2_l1_f2_c2 vdd kd_full_nfet_w2_l1_f2_c2 0
Xkit_full_nfet_w2_l1_f2_c2 kd_full_nfet_w2_l1_f2_c2 gn_full 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2

* pfet_w1_l0p15_f4_c2, 4 um of width
Ibias_pfet_w1_l0p15_f4_c2 g_pfet_w1_l0p15_f4_c2 0 {4 * density}
Xdiode_pfet_w1_l0p15_f4_c2 g_pfet_w1_l0p15_f4_c2 g_pfet_w1_l0p15_f4_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4
Vcell_sat_pfet_w1_l0p15_f4_c2 cd_sat_pfet_w1_l0p15_f4_c2 dp_sat 0
Xcell_sat_pfet_w1_l0p15_f4_c2 cd_sat_pfet_w1_l0p15_f4_c2 g_pfet_w1_l0p15_f4_c2 vdd vdd pfet_w1_l0p15_f4_c2_ringed
Vkit_sat_pfet_w1_l0p15_f4_c2 kd_sat_pfet_w1_l0p15_f4_c2 dp_sat 0
Xkit_sat_pfet_w1_l0p15_f4_c2 kd_sat_pfet_w1_l0p15_f4_c2 g_pfet_w1_l0p15_f4_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4
Vcell_lin_pfet_w1_l0p15_f4_c2 cd_lin_pfet_w1_l0p15_f4_c2 dp_lin 0
Xcell_lin_pfet_w1_l0p15_f4_c2 cd_lin_pfet_w1_l0p15_f4_c2 g_pfet_w1_l0p15_f4_c2 vdd vdd pfet_w1_l0p15_f4_c2_ringed
Vkit_lin_pfet_w1_l0p15_f4_c2 kd_lin_pfet_w1_l0p15_f4_c2 dp_lin 0
Xkit_lin_pfet_w1_l0p15_f4_c2 kd_lin_pfet_w1_l0p15_f4_c2 g_pfet_w1_l0p15_f4_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4
Vcell_full_pfet_w1_l0p15_f4_c2 cd_full_pfet_w1_l0p15_f4_c2 0 0
Xcell_full_pfet_w1_l0p15_f4_c2 cd_full_pfet_w1_l0p15_f4_c2 gp_full vdd vdd pfet_w1_l0p15_f4_c2_ringed
Vkit_full_pfet_w1_l0p15_f4_c2 kd_full_pfet_w1_l0p15_f4_c2 0 0
Xkit_full_pfet_w1_l0p15_f4_c2 kd_full_pfet_w1_l0p15_f4_c2 gp_full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4

* pfet_w2_l1_f2_c2, 4 um of width
Ibias_pfet_w2_l1_f2_c2 g_pfet_w2_l1_f2_c2 0 {4 * density}
Xdiode_pfet_w2_l1_f2_c2 g_pfet_w2_l1_f2_c2 g_pfet_w2_l1_f2_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=2 m=2
Vcell_sat_pfet_w2_l1_f2_c2 cd_sat_pfet_w2_l1_f2_c2 dp_sat 0
Xcell_sat_pfet_w2_l1_f2_c2 cd_sat_pfet_w2_l1_f2_c2 g_pfet_w2_l1_f2_c2 vdd vdd pfet_w2_l1_f2_c2_ringed
Vkit_sat_pfet_w2_l1_f2_c2 kd_sat_pfet_w2_l1_f2_c2 dp_sat 0
Xkit_sat_pfet_w2_l1_f2_c2 kd_sat_pfet_w2_l1_f2_c2 g_pfet_w2_l1_f2_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=2 m=2
Vcell_lin_pfet_w2_l1_f2_c2 cd_lin_pfet_w2_l1_f2_c2 dp_lin 0
Xcell_lin_pfet_w2_l1_f2_c2 cd_lin_pfet_w2_l1_f2_c2 g_pfet_w2_l1_f2_c2 vdd vdd pfet_w2_l1_f2_c2_ringed
Vkit_lin_pfet_w2_l1_f2_c2 kd_lin_pfet_w2_l1_f2_c2 dp_lin 0
Xkit_lin_pfet_w2_l1_f2_c2 kd_lin_pfet_w2_l1_f2_c2 g_pfet_w2_l1_f2_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=2 m=2
Vcell_full_pfet_w2_l1_f2_c2 cd_full_pfet_w2_l1_f2_c2 0 0
Xcell_full_pfet_w2_l1_f2_c2 cd_full_pfet_w2_l1_f2_c2 gp_full vdd vdd pfet_w2_l1_f2_c2_ringed
Vkit_full_pfet_w2_l1_f2_c2 kd_full_pfet_w2_l1_f2_c2 0 0
Xkit_full_pfet_w2_l1_f2_c2 kd_full_pfet_w2_l1_f2_c2 gp_full vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=2 m=2

.control
op
let ratio = i(Vcell_sat_nfet_w1_l0p15_f4_c2) / i(Vkit_sat_nfet_w1_l0p15_f4_c2)
echo "id_ratio_sat_nfet_w1_l0p15_f4_c2 = $&ratio"
let ratio = i(Vcell_lin_nfet_w1_l0p15_f4_c2) / i(Vkit_lin_nfet_w1_l0p15_f4_c2)
echo "id_ratio_lin_nfet_w1_l0p15_f4_c2 = $&ratio"
let ratio = i(Vcell_full_nfet_w1_l0p15_f4_c2) / i(Vkit_full_nfet_w1_l0p15_f4_c2)
echo "id_ratio_full_nfet_w1_l0p15_f4_c2 = $&ratio"
let ratio = i(Vcell_sat_nfet_w2_l1_f2_c2) / i(Vkit_sat_nfet_w2_l1_f2_c2)
echo "id_ratio_sat_nfet_w2_l1_f2_c2 = $&ratio"
let ratio = i(Vcell_lin_nfet_w2_l1_f2_c2) / i(Vkit_lin_nfet_w2_l1_f2_c2)
echo "id_ratio_lin_nfet_w2_l1_f2_c2 = $&ratio"
let ratio = i(Vcell_full_nfet_w2_l1_f2_c2) / i(Vkit_full_nfet_w2_l1_f2_c2)
echo "id_ratio_full_nfet_w2_l1_f2_c2 = $&ratio"
let ratio = i(Vcell_sat_pfet_w1_l0p15_f4_c2) / i(Vkit_sat_pfet_w1_l0p15_f4_c2)
echo "id_ratio_sat_pfet_w1_l0p15_f4_c2 = $&ratio"
let ratio = i(Vcell_lin_pfet_w1_l0p15_f4_c2) / i(Vkit_lin_pfet_w1_l0p15_f4_c2)
echo "id_ratio_lin_pfet_w1_l0p15_f4_c2 = $&ratio"
let ratio = i(Vcell_full_pfet_w1_l0p15_f4_c2) / i(Vkit_full_pfet_w1_l0p15_f4_c2)
echo "id_ratio_full_pfet_w1_l0p15_f4_c2 = $&ratio"
let ratio = i(Vcell_sat_pfet_w2_l1_f2_c2) / i(Vkit_sat_pfet_w2_l1_f2_c2)
echo "id_ratio_sat_pfet_w2_l1_f2_c2 = $&ratio"
let ratio = i(Vcell_lin_pfet_w2_l1_f2_c2) / i(Vkit_lin_pfet_w2_l1_f2_c2)
echo "id_ratio_lin_pfet_w2_l1_f2_c2 = $&ratio"
let ratio = i(Vcell_full_pfet_w2_l1_f2_c2) / i(Vkit_full_pfet_w2_l1_f2_c2)
echo "id_ratio_full_pfet_w2_l1_f2_c2 = $&ratio"
.endc
.end
