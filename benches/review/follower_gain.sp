Source follower gain on the ramp, NMOS in substrate against PMOS in own well
*
* Study deck for finding R15 of the design review table. Four followers share
* one gate source VIN, which is swept over the range that VCTRL may take. The
* NMOS followers have their body at VSS, the PMOS followers have their n-well
* tied to their source. Each is biased by an ideal current source, at tt and
* 27 C. The deck prints dVout/dVin at three gate levels, the output levels at
* the trough and peak of a 200 mV triangle centred on 0.9 V, and the swing that
* this triangle gives at the output.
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
XNS vdd vin nmos_short 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
INS nmos_short 0 {ibias}
XNL vdd vin nmos_long 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5
INL nmos_long 0 {ibias}

* PMOS followers, n-well tied to the source
XPS 0 vin pmos_short pmos_short sky130_fd_pr__pfet_01v8 w=20 l=0.15
IPS vdd pmos_short {ibias}
XPL 0 vin pmos_long pmos_long sky130_fd_pr__pfet_01v8 w=20 l=0.5
IPL vdd pmos_long {ibias}

.control
foreach current 5u 10u 40u
  echo "follower_gain: sweep VIN 0.6 to 1.2 V with $current in each follower"
  alterparam ibias = $current
  reset
  dc VIN 0.6 1.2 1m

  foreach follower nmos_short nmos_long pmos_short pmos_long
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
