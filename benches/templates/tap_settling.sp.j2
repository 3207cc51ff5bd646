* Tap settling bench: source resistance of each DAC tap, and a DAC tree's 31-LSB step
*
* Written by wadtile.decks from this template and the library's cell list.
*
* For each DAC tap the deck prints the time constant of the tap's source
* resistance, found by a transfer-function analysis, into 10 fF, the load
* of one DAC tree. Then a DAC tree's output node, 10 fF, rests on the second DAC tap and is
* switched at 1 ns to the top DAC tap, 31 LSB higher, which has the most
* resistance behind it. The switches stand for the tree and are the bench's
* stimulus, 100 ohm each. A time step of 20 ps gives the residuals of a
* 2 ps step within 0.001 LSB in a third of the time. The deck prints the tree node's error against the
* top tap's voltage before the step, in LSB of 3.125 mV, 2 ns after the step
* (one period) and 8 ns after it (one dwell), and the disturbance of the
* lowest DAC tap, which carries no load, 2 ns after the step.

Vdd vdd 0 {vdd}
Vrest rest 0 pulse(1.8 0 1n 10p 10p 1 2)
Vstep step 0 pulse(0 1.8 1n 10p 10p 1 2)
.model tree_switch sw vt=0.9 vh=0 ron=100 roff=1e12
{% for cell in cells %}
{% set name = cell.name %}

* {{ name }}: tree from {{ cell.dac[1] }} to {{ cell.dac[-1] }}
Vsense_{{ name }} vdd top_{{ name }} 0
Xstring_{{ name }} {% for port in cell.ports %}{{ nodes[name][port] }} {% endfor %}{{ name }}
Srest_{{ name }} {{ nodes[name][cell.dac[1]] }} tree_{{ name }} rest 0 tree_switch
Sstep_{{ name }} {{ nodes[name][cell.dac[-1]] }} tree_{{ name }} step 0 tree_switch
Ctree_{{ name }} tree_{{ name }} 0 {{ tree_load }}
{% endfor %}

.control
{% for cell in cells %}
{% for tap in cell.dac %}
tf v({{ nodes[cell.name][tap] }}) Vdd
let tau = output_impedance_at_v({{ nodes[cell.name][tap] }}) * {{ tree_load }} * 1e9
echo "tap_tau_ns_{{ cell.name }} = $&tau"
{% endfor %}
{% endfor %}
tran 20p 9.5n
{% for cell in cells %}
{% set name = cell.name %}
meas tran settled_{{ name }} find v({{ nodes[name][cell.dac[-1]] }}) at=0.9n
meas tran quiet_{{ name }} find v({{ nodes[name][cell.dac[0]] }}) at=0.9n
meas tran period_{{ name }} find v(tree_{{ name }}) at=3n
meas tran dwell_{{ name }} find v(tree_{{ name }}) at=9n
meas tran disturbed_{{ name }} find v({{ nodes[name][cell.dac[0]] }}) at=3n
let residual = (period_{{ name }} - settled_{{ name }}) / {{ lsb }}
echo "step_residual_lsb_{{ name }} = $&residual"
let residual = (dwell_{{ name }} - settled_{{ name }}) / {{ lsb }}
echo "step_dwell_residual_lsb_{{ name }} = $&residual"
let residual = (disturbed_{{ name }} - quiet_{{ name }}) / {{ lsb }}
echo "step_crosstalk_lsb_{{ name }} = $&residual"
{% endfor %}
.endc
.end
