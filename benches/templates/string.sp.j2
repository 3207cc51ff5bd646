* String bench: tap voltages and span of each reference string
*
* Written by wadtile.decks from this template and the library's cell list.
*
* VDD drives the string's top end through a sense source, and its start is
* ground. The deck prints the string current, each DAC tap's error against
* its ideal fraction of VDD in LSB of 3.125 mV, the mid-supply tap's error
* against VDD / 2 in % of VDD, and the span of the DAC taps over the bias
* tap against their ideal ratio in %.

Vdd vdd 0 {vdd}
{% for cell in cells %}
{% set string = cell.placement %}

* {{ cell.name }}: {{ string.units }} units of {{ string.leaf }}
Vsense_{{ cell.name }} vdd top_{{ cell.name }} 0
Xstring_{{ cell.name }} {% for port in cell.ports %}{{ nodes[cell.name][port] }} {% endfor %}{{ cell.name }}
{% endfor %}

.control
op
{% for cell in cells %}
{% set string = cell.placement %}
{% set name = cell.name %}
{% set first, last, bias = string.taps[cell.dac[0]], string.taps[cell.dac[-1]], string.taps[cell.bias] %}
let current = i(Vsense_{{ name }}) * 1e6
echo "string_current_ua_{{ name }} = $&current"
{% for tap in cell.dac %}
let volts = v({{ nodes[name][tap] }})
let error = (volts - v(vdd) * {{ string.taps[tap] }} / {{ string.units }}) / {{ lsb }}
echo "tap_v_{{ name }}_{{ tap }} = $&volts"
echo "tap_error_lsb_{{ name }} = $&error"
{% endfor %}
let volts = v({{ nodes[name][cell.bias] }})
echo "tap_v_{{ name }}_{{ cell.bias }} = $&volts"
let volts = v({{ nodes[name][cell.mid] }})
let error = (volts / v(vdd) - 0.5) * 100
echo "tap_v_{{ name }}_{{ cell.mid }} = $&volts"
echo "mid_error_pct_{{ name }} = $&error"
let span = (v({{ nodes[name][cell.dac[-1]] }}) - v({{ nodes[name][cell.dac[0]] }})) / v({{ nodes[name][cell.bias] }})
let error = (span * {{ bias }} / {{ last - first }} - 1) * 100
echo "span_error_pct_{{ name }} = $&error"
{% endfor %}
.endc
.end
