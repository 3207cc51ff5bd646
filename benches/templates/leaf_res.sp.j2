* Resistor leaf bench: extracted segment resistance against the plain kit resistor
*
* Written by wadtile.decks from this template and the library's cell list.
*
* Each ringed resistor cell and the same kit resistor, written with the
* netlister's own line, carry vtest from R0 to R1 with the body at ground.
* The deck prints both resistances and their ratio. The kit's model has no
* voltage coefficient, so one small bias serves.

.param vtest = 0.1
Vtest top 0 {vtest}
{% for cell in cells %}
{% set leaf = cell.segment.name %}

* {{ leaf }}
Vcell_{{ leaf }} top cp_{{ leaf }} 0
Xcell_{{ leaf }} cp_{{ leaf }} 0 0 {{ cell.name }}
Vkit_{{ leaf }} top kp_{{ leaf }} 0
{{ resistor_line("kit_" ~ leaf, ("kp_" ~ leaf, "0", "0"), cell.segment) }}
{% endfor %}

.control
op
{% for cell in cells %}
{% set leaf = cell.segment.name %}
let r_cell = 0.1 / i(Vcell_{{ leaf }})
let r_kit = 0.1 / i(Vkit_{{ leaf }})
let r_ratio = r_cell / r_kit
echo "r_cell_{{ leaf }} = $&r_cell"
echo "r_kit_{{ leaf }} = $&r_kit"
echo "r_ratio_{{ leaf }} = $&r_ratio"
{% endfor %}
.endc
.end
