Source follower gain on the ramp, NMOS in substrate against PMOS in own well
*
* Study deck for finding R15 of the design review table. Five followers of
* 20 um width share one gate source VIN, which is swept over the range that
* VCTRL may take. The NMOS followers have their body at VSS, the PMOS followers
* have their n-well tied to their source. Each is biased by an ideal current
* source, at tt and 27 C. The deck prints dVout/dVin at three gate levels, the
* output at the trough and peak of a 200 mV triangle centred on 0.9 V, and the
* swing that this triangle gives at the output.
*
* The ideal sources let an output go below VSS or above VDD. Read the printed
* levels for headroom before you read a gain.
*
* Run from this folder, one thread, batch mode:
*     cd benches/review && OMP_NUM_THREADS=1 ngspice -b follower_gain.sp
* ngspice-45 expands $PDK_ROOT in the .lib path, so PDK_ROOT must be set in the
* shell (/opt/pdk on this machine). The .spiceinit beside this deck selects
* the kit's compatibility mode and one thread.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

.param ibias=10u

VDD vdd 0 1.8
VIN vin 0 0.9

* NMOS followers, body at VSS
XN150 vdd vin nmos_150n 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
IN150 nmos_150n 0 {ibias}
XN500 vdd vin nmos_500n 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5
IN500 nmos_500n 0 {ibias}

* PMOS followers, n-well tied to the source
XP150 0 vin pmos_150n pmos_150n sky130_fd_pr__pfet_01v8 w=20 l=0.15
IP150 vdd pmos_150n {ibias}
XP180 0 vin pmos_180n pmos_180n sky130_fd_pr__pfet_01v8 w=20 l=0.18
IP180 vdd pmos_180n {ibias}
XP500 0 vin pmos_500n pmos_500n sky130_fd_pr__pfet_01v8 w=20 l=0.5
IP500 vdd pmos_500n {ibias}

.control
foreach current 5u 10u 40u
  echo "follower_gain: sweep VIN 0.6 to 1.2 V with $current in each follower"
  alterparam ibias = $current
  reset
  dc VIN 0.6 1.2 1m

  foreach follower nmos_150n nmos_500n pmos_150n pmos_180n pmos_500n
    let gain = deriv(v($follower))
    meas dc gain_0p7 find gain at=0.7
    meas dc gain_0p9 find gain at=0.9
    meas dc gain_1p1 find gain at=1.1
    meas dc trough find v($follower) at=0.8
    meas dc peak find v($follower) at=1.0
    let swing = 1000 * (peak - trough)
    echo "follower_gain: $current $follower gain at 0.7 0.9 1.1 V: $&gain_0p7 $&gain_0p9 $&gain_1p1"
    echo "follower_gain: $current $follower output at 0.8 and 1.0 V: $&trough $&peak V, swing $&swing mV"
  end
end
echo "follower_gain: done"
.endc

.end
