Mirror unit: gm/Id and the predicted sigma of a 1:16 ratio
*
* Study deck for the mirror units of the library guide, section "Mirror
* unit". Each unit is diode connected at the plan's unit current of 6.25 uA.
* The deck steps the current by 1 % and takes gm/Id as ln(1.01) over the
* change of the gate voltage. It then predicts the sigma of a 1:16 ratio with a one-unit
* reference from the kit's threshold mismatch alone, which is the only
* mismatch that the kit's models of nfet_01v8 and pfet_01v8 draw:
*
*     sigma = gm/Id x sigma(Vt) x sqrt(1 + 1/16)
*
* sigma(Vt) of one finger is sw_mm_vth0 / sqrt(w l), with sw_mm_vth0 read
* from the kit's models_global.spice: 3.356 mV um for nfet_01v8, 5.856 mV um
* for pfet_01v8. The nfet's model scales its threshold shift, mismatch
* included, by (0.008 x 8/l + 0.992)(0.035 x 7/w + 0.965)(0.001 x 56/(w l) +
* 0.999), and the deck applies the same factor. It runs at tt, at the two
* temperatures of the library's tt corners.
*
* Run from this folder, one thread, batch mode:
*     cd benches/review && ngspice -b mirror_unit.sp
* ngspice expands $PDK_ROOT in the .lib path, so PDK_ROOT must be set.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.param unit_current = 6.25u

Vdd vdd 0 1.8

* nfet_w2_l6_f1, the ramp sink's unit
Infet vdd gn {unit_current}
XNFET gn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=6 mult=1 m=1

* pfet_w3_l5_f1, the ramp source's unit
Ipfet gp 0 {unit_current}
XPFET gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=5 mult=1 m=1

.control
let root = sqrt(1 + 1/16)
let factor_nfet = (0.008 * 8 / 6 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 12 + 0.999)
let sigma_vt_nfet = 3.356e-3 * factor_nfet / sqrt(2 * 6)
let sigma_vt_pfet = 5.856e-3 / sqrt(3 * 5)
foreach temperature -40 125
  option temp = $temperature
  alter Infet dc = 6.25u
  alter Ipfet dc = 6.25u
  op
  set gate_nfet = $&v(gn)
  set gate_pfet = $&v(gp)
  alter Infet dc = 6.3125u
  alter Ipfet dc = 6.3125u
  op
  let vgs_nfet = $gate_nfet
  let vsg_pfet = 1.8 - $gate_pfet
  let gm_id_nfet = ln(1.01) / (v(gn) - vgs_nfet)
  let gm_id_pfet = ln(1.01) / (1.8 - v(gp) - vsg_pfet)
  let sigma_nfet = gm_id_nfet * sigma_vt_nfet * root * 100
  let sigma_pfet = gm_id_pfet * sigma_vt_pfet * root * 100
  echo "temperature $temperature C"
  echo "  nfet_w2_l6_f1: vgs = $&vgs_nfet V, gm/Id = $&gm_id_nfet /V, sigma(Vt) = $&sigma_vt_nfet V, sigma 1:16 = $&sigma_nfet %"
  echo "  pfet_w3_l5_f1: vsg = $&vsg_pfet V, gm/Id = $&gm_id_pfet /V, sigma(Vt) = $&sigma_vt_pfet V, sigma 1:16 = $&sigma_pfet %"
end
.endc
.end
