* {{ title }}
* ---------------------------------------------------------------------------
* bench.sp.j2 : one project bench unchanged, at one corner
* ---------------------------------------------------------------------------

.lib {{ library }} {{ process }}
.temp {{ temp }}
.param vdd = {{ vdd }}
.include rampsink.spice

{{ bench }}
