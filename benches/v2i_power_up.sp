V2I bench: the mirrored ramp current from power-up
*
* benches/v2i_run.py runs this deck at each corner after the kit's header
* and the V2I's netlist. VDD rises from nothing in 20 ns with the phase
* running, and the start-up pulls the mirror's gate down until its replica
* carries the reference current. The sources are the stimulus of the v2i
* bench, whose deck says why each is as it is.

.param tap_vbias = {256 / 576}
.param tap_vctrl = {239 / 576}
.param tap_ohms = 14.2k

XDUT VDD VSS VDD_COUNTER PHASE VBIAS SOURCE RAMP v2i

VDD VDD 0 PWL(0 0 20n {vdd})
VCOUNTER VDD_COUNTER 0 PWL(0 0 20n {vdd})
VSS VSS 0 0
VPHASE PHASE 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
EBIAS TAP 0 VDD 0 {tap_vbias}
RBIAS TAP VBIAS {tap_ohms}
VSOURCE SOURCE_HELD 0 {vdd * tap_vctrl}
RSOURCE SOURCE_HELD SOURCE 100
VRAMP RAMP_HELD 0 {vdd * tap_vctrl}
RRAMP RAMP_HELD RAMP 100

.options reltol=2e-3

.control
tran 20p 800n
let source_current = i(VSOURCE)
let counter_current = -i(VCOUNTER)
let own_current = -i(VDD) - i(VSOURCE)
write v2i.raw source_current counter_current own_current v(vbias) v(xdut.cb0) v(xdut.cb1) v(xdut.cb2) v(xdut.cb3) v(xdut.cb4) v(xdut.cb5) v(xdut.cb6) v(xdut.cb7)
.endc
.end
