V2I bench: the mirrored ramp current from power-up
*
* The V2I powers up with VDD, clocked by the 500 MHz phase, with VBIAS at
* string tap 256 of 576. The ramp source's drain and C's top plate sit at
* VCTRL, tap 239 of 576, where RAMP is centred. The deck prints the mean of
* the V2I's own supply current over the last 64 ns and writes the current
* into the ramp source's drain to v2i.raw, from which benches/v2i_post.py
* prints the bench's other figures.
*
* The sources are stimulus: VDD, the phase, VBIAS as its fraction of VDD,
* and the level that stands in for RAMP.

.param tap_vbias = {256 / 576}
.param tap_vctrl = {239 / 576}

XDUT VDD VSS PHASE VBIAS SOURCE RAMP v2i

VDD VDD 0 PWL(0 0 20n {vdd})
VSS VSS 0 0
VPHASE PHASE 0 PULSE(0 {vdd} 1n 50p 50p 950p 2n)
EBIAS VBIAS 0 VDD 0 {tap_vbias}
VSOURCE SOURCE 0 {vdd * tap_vctrl}
VRAMP RAMP 0 {vdd * tap_vctrl}

* The default reltol of 1e-3 stops every corner near 130 ns with "timestep
* too small", with trapezoidal and Gear integration alike. 1e-4 runs through.
.options reltol=1e-4

.control
tran 20p 2u
let source_current = i(VSOURCE)
let own_supply = -i(VDD) - i(VSOURCE)
meas tran supply_mean avg own_supply from=1936n to=2000n > /dev/null
let supply_ua = supply_mean * 1e6
echo "supply_ua = $&supply_ua"
write v2i.raw source_current
.endc
.end
