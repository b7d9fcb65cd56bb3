* {{ title }}
* ---------------------------------------------------------------------------
* reference.sp.j2 : noise of a beta multiplier's 1 uA copy
* ---------------------------------------------------------------------------

* The copy's drain current flows into Vdiode, held at about the array's
* diode voltage. Hsense turns that current into 1 V per A, so the output
* spectrum of .noise is the copy's current noise density in A/sqrt(Hz).
* The kit resistor's body is noiseless in ngspice, and the study adds its
* thermal noise from the end resistors' shares.

.lib {{ library }} {{ process }}
.temp {{ temp }}

Vdd    vdd 0 {{ '%g' % vdd }}

* pmos mirror, MP2 diode-connected
XMP1   nmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ '%g' % pmos_w }} l={{ '%g' % pmos_l }}
XMP2   pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ '%g' % pmos_w }} l={{ '%g' % pmos_l }}

* nmos pair, MN1 diode-connected
XMN1   nmos_gate nmos_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={{ '%g' % nmos_w }} l={{ '%g' % nmos_l }}
{% for k in range(1, ratio + 1) -%}
XMN2_{{ k }} pmos_gate nmos_gate degeneration 0 sky130_fd_pr__nfet_01v8_lvt w={{ '%g' % nmos_w }} l={{ '%g' % nmos_l }}
{% endfor %}
* degeneration resistor
XR1    degeneration 0 0 sky130_fd_pr__res_xhigh_po w={{ '%g' % resistor_w }} l={{ '%g' % resistor_l }}

* copy into the held diode node
{% for k in range(1, copy_units + 1) -%}
XMP3_{{ k }} copy pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ '%g' % pmos_w }} l={{ '%g' % pmos_l }}
{% endfor %}
Vdiode copy 0 {{ '%g' % diode_v }} ac 0
Hsense sense 0 Vdiode 1

* the zero-current state is a solution as well
.nodeset v(nmos_gate)={{ '%g' % nmos_gate_v }} v(pmos_gate)={{ '%g' % pmos_gate_v }}

.control
op
{% for name, expression in figures -%}
let {{ name }} = {{ expression }}
echo "{{ name }} = $&{{ name }}"
{% endfor -%}
* the last argument writes each device's share at every frequency
noise v(sense) Vdiode dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }} 1
setplot noise1
write noise_spectrum.raw
.endc

.end
