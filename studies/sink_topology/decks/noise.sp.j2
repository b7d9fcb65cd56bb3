* {{ title }}
* ---------------------------------------------------------------------------
* noise.sp.j2 : current noise of one kit poly resistor
* ---------------------------------------------------------------------------

* The resistor carries its DC current from Vbias into Vsense at ground.
* Hsense turns that current into 1 V per A, so the output spectrum of
* .noise is the resistor's short-circuit current noise in A/sqrt(Hz). The
* study adds the thermal noise of a body that ngspice leaves noiseless.

.lib {{ library }} {{ section }}
.temp {{ temp }}

Vbias  top 0 {{ '%.9g' % drop_v }} ac 1
XR     top sink{{ ' 0' if substrate else '' }} {{ subckt }} w={{ '%.9g' % w }} l={{ '%.9g' % l }}
Vsense sink 0 0
Hsense sense 0 Vsense 1

.control
op
let current_a = i(vsense)
echo "current_a = $&current_a"
* the last argument writes each device's share at every frequency
noise v(sense) Vbias dec {{ per_decade }} {{ start_hz }} {{ stop_hz }} 1
setplot noise1
write noise_spectrum.raw
.endc

.end
