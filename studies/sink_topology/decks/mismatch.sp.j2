* {{ title }}
* ---------------------------------------------------------------------------
* mismatch.sp.j2 : mismatch pairs of kit poly resistors
* ---------------------------------------------------------------------------

* The mismatch section of the kit's library draws every instance apart from
* the seed. Each resistor is fed its own current, so its node voltage over
* that current is its resistance.

.lib {{ library }} {{ section }}
.temp {{ temp }}
.option seed={{ seed }}

{% for item in items -%}
I{{ item.name }} 0 n_{{ item.name }} {{ '%.9g' % current_a }}
X{{ item.name }} n_{{ item.name }} 0{{ ' 0' if item.substrate else '' }} {{ item.subckt }} w={{ '%.9g' % item.w }} l={{ '%.9g' % item.l }}
{% endfor %}
.control
op
write mismatch.raw
.endc

.end
