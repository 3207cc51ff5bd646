* Mirror bench: output current of each mirror array against M times the reference
*
* Written by wadtile.decks from this template and the library's cell list.
*
* An ideal source drives the unit current into each mirror's reference, whose
* drain REF is tied to GATE at the pins. A unity-gain source holds the output
* drain at the reference's gate voltage, so both groups see the same drain,
* gate and source voltages and only matching and wiring set the ratio. The
* deck prints the ratio, its error against M in %, and the gate-source
* voltage. The sources are the bench's own stimulus.

Vdd vdd 0 {vdd}
.param unit_current = {{ unit_current }}
{% for cell in cells %}
{% set name = cell.name %}
{% set pins = {"REF": "ref_" ~ name, "GATE": "ref_" ~ name, "OUT": "out_" ~ name, "VSS": "0", "VDD": "vdd"} %}

* {{ name }}: 1:{{ cell.ratio }} {{ cell.kind }} mirror of {{ cell.placement.leaf }}
{% if cell.kind == "nfet" %}
Iref_{{ name }} vdd ref_{{ name }} {unit_current}
Ehold_{{ name }} hold_{{ name }} 0 ref_{{ name }} 0 1
Vout_{{ name }} hold_{{ name }} out_{{ name }} 0
{% else %}
Iref_{{ name }} ref_{{ name }} 0 {unit_current}
Ehold_{{ name }} hold_{{ name }} 0 ref_{{ name }} 0 1
Vout_{{ name }} out_{{ name }} hold_{{ name }} 0
{% endif %}
Xmirror_{{ name }} {% for port in cell.ports %}{{ pins[port] }} {% endfor %}{{ name }}
{% endfor %}

.control
op
{% for cell in cells %}
{% set name = cell.name %}
let ratio = i(Vout_{{ name }}) / {{ unit_current }}
let error = (ratio / {{ cell.ratio }} - 1) * 100
{% if cell.kind == "nfet" %}
let vgs = v(ref_{{ name }})
{% else %}
let vgs = v(vdd) - v(ref_{{ name }})
{% endif %}
echo "ratio_{{ name }} = $&ratio"
echo "ratio_error_pct_{{ name }} = $&error"
echo "vgs_{{ name }} = $&vgs"
{% endfor %}
.endc
.end
