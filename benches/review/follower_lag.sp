* Follower lag study for the sizing script's ramp section
*
* A pfet_01v8_lvt follower in its own well, fed by a pfet_01v8 current
* source with its drain junction (fingers sharing drains, diffusion 0.29 um),
* drives 10 fF. Its gate follows a 0.2 V/ns triangle about VCTRL = 0.747 V,
* and two copies sit at the static levels V(0) and V(31). The deck prints the
* lag of the third rising crossing at each code against its static copy,
* the change, and the output's peak-to-peak swing.
*
* The bias line is decoupled by 10 pF to VDD, so that the three followers
* do not couple through it.
*
* Run by benches/review/follower_lag.sh, which sets the corner, temperature
* and sizes.

.include "corner.inc"
.include "sizes.inc"
.param vctrl=0.747
VDD vdd 0 1.8
VR ramp 0 pwl(0 {vctrl+0.1} 1n {vctrl-0.1} 2n {vctrl+0.1} 3n {vctrl-0.1} 4n {vctrl+0.1} 5n {vctrl-0.1}
+ 6n {vctrl+0.1} 7n {vctrl-0.1} 8n {vctrl+0.1})
V0 level0 0 {vctrl-0.05}
V31 level31 0 {vctrl+0.046875}
Ireference bias 0 {current/4}
XB bias bias vdd vdd sky130_fd_pr__pfet_01v8 w={source_w/4} l={source_l}
Cbias bias vdd 10p
.subckt follower in out vdd bias
XS out bias vdd vdd sky130_fd_pr__pfet_01v8 w={source_w} l={source_l} nf={fingers}
+ ad={source_w*0.29/2} as={source_w*0.29*(fingers/2+1)/fingers} pd={source_w/2+0.58*fingers/2} ps={source_w+0.58*(fingers/2+1)}
XM1 0 in out out sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=2 ad={w*0.29/2} as={w*0.29} pd={w/2+0.58} ps={w+1.16}
CL out 0 10f
.ends
XR ramp out vdd bias follower
X0 level0 out0 vdd bias follower
X31 level31 out31 vdd bias follower
.control
tran 1p 8n 0 1p
meas tran in0 when v(ramp)=v(level0) rise=3
meas tran out0 when v(out)=v(out0) rise=3
meas tran in31 when v(ramp)=v(level31) rise=3
meas tran out31 when v(out)=v(out31) rise=3
meas tran low min v(out) from=4n to=6n
meas tran high max v(out) from=4n to=6n
let lag0 = (out0 - in0) * 1e12
let lag31 = (out31 - in31) * 1e12
let change = lag31 - lag0
let swing = (high - low) * 1000
echo "follower_lag: $&lag0 $&lag31 $&change $&swing"
.endc
.end
