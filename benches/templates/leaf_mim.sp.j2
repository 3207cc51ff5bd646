* MIM leaf bench: extracted plate capacitance against the plain kit capacitor
*
* Written by wadtile.decks from this template and the library's cell list.
*
* An AC source of 1 V at 1 MHz drives each MIM cell twice. In the plate run
* the top plate is driven and the bottom plate is held at ground through a
* sense source, whose current is the plate capacitance alone. In the bottom
* run the bottom plate is driven through a sense source and the top plate is
* held at ground, so the sense current less the plate current is the bottom
* plate's capacitance to the substrate. The same kit capacitor, written with
* the netlister's own line, gets the plate run. At 1 MHz the wiring's
* resistance turns no current's phase by more than 1e-9 rad.

Vdrive drive 0 dc 0 ac 1
{% for cell in cells %}
{% set leaf = cell.unit.name %}

* {{ leaf }}
Vplate_{{ leaf }} pb_{{ leaf }} 0 0
Xplate_{{ leaf }} drive pb_{{ leaf }} {{ cell.name }}
Vkit_{{ leaf }} kb_{{ leaf }} 0 0
{{ mim_line("kit_" ~ leaf, ("drive", "kb_" ~ leaf), cell.unit) }}
Vbottom_{{ leaf }} drive bb_{{ leaf }} 0
Vtop_{{ leaf }} bt_{{ leaf }} 0 0
Xbottom_{{ leaf }} bt_{{ leaf }} bb_{{ leaf }} {{ cell.name }}
{% endfor %}

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
{% for cell in cells %}
{% set leaf = cell.unit.name %}
let c_cell = abs(imag(i(Vplate_{{ leaf }}))) / omega * 1e15
let c_kit = abs(imag(i(Vkit_{{ leaf }}))) / omega * 1e15
let c_ratio = c_cell / c_kit
let c_bottom = (abs(imag(i(Vbottom_{{ leaf }}))) - abs(imag(i(Vtop_{{ leaf }})))) / omega * 1e15
echo "c_cell_{{ leaf }} = $&c_cell"
echo "c_kit_{{ leaf }} = $&c_kit"
echo "c_ratio_{{ leaf }} = $&c_ratio"
echo "c_bottom_{{ leaf }} = $&c_bottom"
{% endfor %}
.endc
.end
