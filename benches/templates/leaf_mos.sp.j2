* MOS leaf bench: extracted cell current against the plain kit device
*
* Written by wadtile.decks from this template and the library's cell list.
*
* Each ringed MOS cell and the same kit device, written with the netlister's
* own line, sit side by side at three bias points, and the deck prints the
* ratio of their drain currents.
*
* sat   gate set by a diode-connected kit device carrying 10 uA per um of width,
*       drain at 0.9 V from the source, as a mirror or current source runs
* lin   the same gate, drain at 50 mV from the source, as a cascode's lower
*       device or a switch near its on state
* full  1.8 V on gate and drain, where the contacts' resistance shows most
*
* The gate is set by current, not by voltage, so the bias stays at one current
* density at every corner. The bias currents are the bench's own sources.

Vdd vdd 0 {vdd}
.param density = 10u

* drains of the three bias points
Vdn_sat dn_sat 0 0.9
Vdn_lin dn_lin 0 0.05
Vgn_full gn_full 0 1.8
Vdp_sat vdd dp_sat 0.9
Vdp_lin vdd dp_lin 0.05
Vgp_full vdd gp_full 1.8
{% for cell in cells %}
{% set leaf = cell.mos.name %}
{% set gate = "g_" ~ leaf %}

* {{ leaf }}, {{ "%g" % (cell.mos.width * cell.mos.fingers) }} um of width
{% if cell.mos.kind == "nfet" %}
Ibias_{{ leaf }} vdd {{ gate }} {{ "{%g * density}" % (cell.mos.width * cell.mos.fingers) }}
{{ mos_line("diode_" ~ leaf, (gate, gate, "0", "0"), cell.mos) }}
{% for point in points %}
{% set cell_drain = "cd_" ~ point ~ "_" ~ leaf %}
{% set kit_drain = "kd_" ~ point ~ "_" ~ leaf %}
{% set drain = "vdd" if point == "full" else "dn_" ~ point %}
{% set point_gate = "gn_full" if point == "full" else gate %}
Vcell_{{ point }}_{{ leaf }} {{ drain }} {{ cell_drain }} 0
Xcell_{{ point }}_{{ leaf }} {{ cell_drain }} {{ point_gate }} 0 0 {{ cell.name }}
Vkit_{{ point }}_{{ leaf }} {{ drain }} {{ kit_drain }} 0
{{ mos_line("kit_" ~ point ~ "_" ~ leaf, (kit_drain, point_gate, "0", "0"), cell.mos) }}
{% endfor %}
{% else %}
Ibias_{{ leaf }} {{ gate }} 0 {{ "{%g * density}" % (cell.mos.width * cell.mos.fingers) }}
{{ mos_line("diode_" ~ leaf, (gate, gate, "vdd", "vdd"), cell.mos) }}
{% for point in points %}
{% set cell_drain = "cd_" ~ point ~ "_" ~ leaf %}
{% set kit_drain = "kd_" ~ point ~ "_" ~ leaf %}
{% set drain = "0" if point == "full" else "dp_" ~ point %}
{% set point_gate = "gp_full" if point == "full" else gate %}
Vcell_{{ point }}_{{ leaf }} {{ cell_drain }} {{ drain }} 0
Xcell_{{ point }}_{{ leaf }} {{ cell_drain }} {{ point_gate }} vdd vdd {{ cell.name }}
Vkit_{{ point }}_{{ leaf }} {{ kit_drain }} {{ drain }} 0
{{ mos_line("kit_" ~ point ~ "_" ~ leaf, (kit_drain, point_gate, "vdd", "vdd"), cell.mos) }}
{% endfor %}
{% endif %}
{% endfor %}

.control
op
{% for cell in cells %}
{% for point in points %}
let ratio = i(Vcell_{{ point }}_{{ cell.mos.name }}) / i(Vkit_{{ point }}_{{ cell.mos.name }})
echo "id_ratio_{{ point }}_{{ cell.mos.name }} = $&ratio"
{% endfor %}
{% endfor %}
.endc
.end
