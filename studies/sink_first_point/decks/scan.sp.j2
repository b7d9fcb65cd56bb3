* {{ title }}
* ---------------------------------------------------------------------------
* scan.sp.j2 : headroom, ramp-port capacitance and flatness per shift
* ---------------------------------------------------------------------------

.lib {{ library }} {{ process }}
.temp {{ temps[0] }}
.param vdd = {{ vdd }}
.include rampsink.spice

{{ bench }}
* gate-line AC probe, of no DC current, outside the stand-in
Iline 0 iref dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
{% for shift in shifts %}{% set k = loop.index0 %}
* shift {{ k }} : {{ shift }} V
alterparam vcasc_shift = {{ shift }}
reset
{% for temp in temps %}{% set tag = corners[loop.index0] ~ '.s' ~ k %}
* {{ tag }}
option temp = {{ temp }}

* unit at the middle of the ramp
alter vramp dc = {{ vcap_mid }}
op
let gm_sink = @{{ sink }}[gm]
let id_sink = @{{ sink }}[id]
let vgs     = v(iref)
let vcasc   = v(vcasc)
echo "{{ tag }}.gm_sink = $&gm_sink"
echo "{{ tag }}.id_sink = $&id_sink"
echo "{{ tag }}.vgs = $&vgs"
echo "{{ tag }}.vcasc = $&vcasc"

* gate line
alter iline acmag = 1
ac lin 1 {{ line_frequency }} {{ line_frequency }}
let yline = imag(1 / v(iref))
echo "{{ tag }}.yline = $&yline"
alter iline acmag = 0

* headroom at the bottom of the ramp
{% for vcap in headroom %}{% set at = tag ~ '.h' ~ loop.index0 %}
alter vramp dc = {{ vcap }}
op
let vx         = v({{ node_x }})
let vdsat_sink = @{{ sink }}[vdsat]
let vdsat_casc = @{{ cascode }}[vdsat]
let vgs_casc   = v(vcasc) - v({{ node_x }})
let vth_casc   = @{{ cascode }}[vth]
echo "{{ at }}.vx = $&vx"
echo "{{ at }}.vdsat_sink = $&vdsat_sink"
echo "{{ at }}.vdsat_casc = $&vdsat_casc"
echo "{{ at }}.vgs_casc = $&vgs_casc"
echo "{{ at }}.vth_casc = $&vth_casc"
{% endfor %}

* ramp-port capacitance
alter vramp acmag = 1
{% for vcap in port %}
alter vramp dc = {{ vcap }}
ac lin 1 {{ frequency }} {{ frequency }}
let yport = imag(-i(vramp))
echo "{{ tag }}.y{{ loop.index0 }} = $&yport"
{% endfor %}
alter vramp acmag = 0

* ramp sweep
{{ sweep }}
let iramp = -i(vramp)
let vx    = v({{ node_x }})
wrdata {{ tag }}.txt iramp vx
destroy all
{% endfor %}{% endfor %}
.endc

.end
