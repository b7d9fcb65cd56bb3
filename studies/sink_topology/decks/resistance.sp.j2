* {{ title }}
* ---------------------------------------------------------------------------
* resistance.sp.j2 : DC resistance of kit poly resistors
* ---------------------------------------------------------------------------

* Each resistor lies between its own two sources, and the current of its low
* source gives the resistance. The substrate pin, where the subcircuit has
* one, is at ground. Where the card splits a resistor into ends and body,
* the body's drop is read across its inner nodes.

.lib {{ library }} {{ section }}
.temp {{ temp }}

{% for item in items -%}
* {{ item.name }}
Vhigh_{{ item.name }} high_{{ item.name }} 0 {{ '%.9g' % item.high_v }}
Vlow_{{ item.name }} low_{{ item.name }} 0 {{ '%.9g' % item.low_v }}
X{{ item.name }} high_{{ item.name }} low_{{ item.name }}{{ ' 0' if item.substrate else '' }} {{ item.subckt }} w={{ '%.9g' % item.w }} l={{ '%.9g' % item.l }}

{% endfor -%}
.control
op
{% for item in items -%}
let ohm_{{ item.name }} = (v(high_{{ item.name }}) - v(low_{{ item.name }})) / i(vlow_{{ item.name }})
echo "ohm_{{ item.name }} = $&ohm_{{ item.name }}"
{% if item.body -%}
let body_{{ item.name }} = ({{ item.body }}) / i(vlow_{{ item.name }})
echo "body_{{ item.name }} = $&body_{{ item.name }}"
{% endif -%}
{% endfor -%}
.endc

.end
