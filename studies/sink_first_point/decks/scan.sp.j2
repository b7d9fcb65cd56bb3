* {{ title }}
* ---------------------------------------------------------------------------
* scan.sp.j2 : operating point, gate line and flatness per shift
* ---------------------------------------------------------------------------

.lib {{ library }} {{ process }}
.temp {{ temps[0] }}
.include rampsink.spice

{{ bench }}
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
let id_out  = @{{ output }}[id]
let vgs     = v(iref)
let vx_mid  = v({{ node_x }})
echo "{{ tag }}.gm_sink = $&gm_sink"
echo "{{ tag }}.id_sink = $&id_sink"
echo "{{ tag }}.id_out = $&id_out"
echo "{{ tag }}.vgs = $&vgs"
echo "{{ tag }}.vx_mid = $&vx_mid"

* gate line
alter iref acmag = 1
ac lin 1 {{ frequency }} {{ frequency }}
let yline = imag(1 / v(iref))
echo "{{ tag }}.yline = $&yline"
alter iref acmag = 0

* bottom of the ramp
alter vramp dc = {{ vcap_low }}
op
let vx_low     = v({{ node_x }})
let vds_casc   = v(iramp) - v({{ node_x }})
let vdsat_sink = @{{ sink }}[vdsat]
let vdsat_casc = @{{ cascode }}[vdsat]
echo "{{ tag }}.vx_low = $&vx_low"
echo "{{ tag }}.vds_casc = $&vds_casc"
echo "{{ tag }}.vdsat_sink = $&vdsat_sink"
echo "{{ tag }}.vdsat_casc = $&vdsat_casc"

* ramp node
alter vramp acmag = 1
ac lin 1 {{ frequency }} {{ frequency }}
let yramp_low = imag(-i(vramp))
echo "{{ tag }}.yramp_low = $&yramp_low"
alter vramp dc = {{ vcap_high }}
ac lin 1 {{ frequency }} {{ frequency }}
let yramp_high = imag(-i(vramp))
echo "{{ tag }}.yramp_high = $&yramp_high"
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
