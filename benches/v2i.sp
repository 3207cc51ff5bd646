V2I bench: the mirrored ramp current from the operating point
*
* benches/v2i_run.py runs this deck at each corner after the kit's header,
* the V2I's netlist and the sizing script's operating point of that corner,
* which it copies in as operating_point.spice. The run starts 1 ns into
* window 0, in its first 2 ns state with the clock low: slice 0 charges with
* VFB, slice 7 hands its level to SAMPLE, slices 5 and 6 hold theirs and
* slice 4 is being emptied. The counter's flip-flops then hold their outputs,
* so .ic agrees with them, except the second divider, whose clock is high and
* whose evaluated node is set too. The deck leaves uic out, so that .ic
* reaches every piece of an extracted net.
*
* The sources are stimulus: VDD, the phase, VBIAS as its fraction of VDD
* behind the string tap's resistance, and the levels that stand in for the
* ramp source's drain and RAMP, each behind 100 ohm. The phase has 100 ps
* edges, as the clock path's buffers give. With 50 ps edges ngspice stops at
* reltol 1e-3 and above with "timestep too small" at a clock edge (R50).

.include operating_point.spice

.param tap_vbias = {256 / 576}
.param tap_vctrl = {239 / 576}
.param tap_ohms = 14.2k

XDUT VDD VSS VDD_COUNTER PHASE VBIAS SOURCE RAMP v2i

VDD VDD 0 {vdd}
VCOUNTER VDD_COUNTER 0 {vdd}
VSS VSS 0 0
VPHASE PHASE 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
EBIAS TAP 0 VDD 0 {tap_vbias}
RBIAS TAP VBIAS {tap_ohms}
VSOURCE SOURCE_HELD 0 {vdd * tap_vctrl}
RSOURCE SOURCE_HELD SOURCE 100
VRAMP RAMP_HELD 0 {vdd * tap_vctrl}
RRAMP RAMP_HELD RAMP 100

* the gate, the plates, the amplifier's inputs and the start-up latch
.ic v(xdut.gate)={ic_v2i_gate} v(xdut.vfb)={ic_v2i_vfb} v(xdut.cb0)={ic_v2i_vfb}
.ic v(xdut.sample)={ic_v2i_hold} v(xdut.refsample)={ic_v2i_hold}
.ic v(xdut.refa)={ic_v2i_hold} v(xdut.refb)={ic_v2i_hold}
.ic v(xdut.cb1)=0 v(xdut.cb2)=0 v(xdut.cb3)=0 v(xdut.cb4)=0
.ic v(xdut.cb5)={ic_v2i_hold} v(xdut.cb6)={ic_v2i_hold} v(xdut.cb7)={ic_v2i_hold}
.ic v(xdut.kicksense)={vdd}

* the counter in window 0's first state: B0 and B1 low, Q at 0000, even window
.ic v(xdut.b0b)={vdd} v(xdut.b1b)={vdd} v(xdut.xb1.n2)=0 v(xdut.oddheld)=0
.ic v(xdut.qb0)={vdd} v(xdut.qb1)={vdd} v(xdut.qb2)={vdd} v(xdut.qb3)={vdd}

.options reltol=2e-3

.control
tran 20p 600n
let source_current = i(VSOURCE)
let counter_current = -i(VCOUNTER)
let own_current = -i(VDD) - i(VSOURCE)
write v2i.raw source_current counter_current own_current v(vbias) v(xdut.cb0) v(xdut.cb1) v(xdut.cb2) v(xdut.cb3) v(xdut.cb4) v(xdut.cb5) v(xdut.cb6) v(xdut.cb7)
.endc
.end
