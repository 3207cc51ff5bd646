* MIM bank bench: plate capacitances, the slices' ratio to C and their spread
*
* Written by wadtile.decks from this template and the library's cell list.
*
* Every pin of a bank has its own source at 0 V. The AC analysis at 1 MHz
* runs once for each top-plate pin, with 1 V of AC on that pin alone, so
* every other pin is held at AC ground. The current in the VSS source gives
* the driven pin's capacitance to VSS, wiring included. When a slice is
* driven, the current in the RAMP source gives that slice's coupling into
* RAMP, which the coupling check reads from the extracted netlist by a
* second method. All runs share one copy of the bank, so a mismatch sample
* holds for every pin. At 1 MHz the wiring's resistance turns no current's
* phase by more than 1e-6 rad.
{% for cell in cells %}
{% set name = cell.name %}

* {{ name }}
{% for port in cell.ports %}
V{{ port }}_{{ name }} n_{{ port }}_{{ name }} 0 dc 0 ac 0
{% endfor %}
X{{ name }} {% for port in cell.ports %}n_{{ port }}_{{ name }} {% endfor %}{{ name }}
{% endfor %}

.control
{% for cell in cells %}
{% set name = cell.name %}
{% set supply = cell.placement.supply %}
{% set ramp = cell.plates[0] %}
{% for driven in cell.plates %}
alter @V{{ driven }}_{{ name }}[acmag] = 1
ac lin 1 1e6 1e6
let capacitance = abs(imag(i(V{{ supply }}_{{ name }}))) / (2 * pi * 1e6) * 1e15
echo "c_ff_{{ driven }}_{{ name }} = $&capacitance"
{% if driven != ramp %}
let coupling = abs(imag(i(V{{ ramp }}_{{ name }}))) / (2 * pi * 1e6) * 1e15
echo "ac_coupling_ff_{{ driven }}_{{ name }} = $&coupling"
{% endif %}
alter @V{{ driven }}_{{ name }}[acmag] = 0

* keep the capacitance in the const plot, which the next run leaves alone
set run = $curplot
setplot const
let c_{{ driven }}_{{ name }} = {$run}.capacitance
{% endfor %}
let slices = {% for driven in cell.slices %}const.c_{{ driven }}_{{ name }}{{ " + " if not loop.last else "" }}{% endfor %}

let ratio = slices / const.c_{{ ramp }}_{{ name }}
let error = (ratio / {{ cell.drawn_ratio }} - 1) * 100
echo "ratio_{{ name }} = $&ratio"
echo "ratio_error_pct_{{ name }} = $&error"
let mean = slices / {{ cell.slices | length }}
{% for driven in cell.slices %}
let spread = (const.c_{{ driven }}_{{ name }} / mean - 1) * 100
echo "slice_error_pct_{{ name }} = $&spread"
{% endfor %}
{% endfor %}
.endc
.end
