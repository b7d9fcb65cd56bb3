* {{ title }}
* ---------------------------------------------------------------------------
* bench.sp.j2 : the flatness bench unchanged, at one corner
* ---------------------------------------------------------------------------

.lib {{ library }} {{ process }}
.temp {{ temp }}
.include rampsink.spice

{{ bench }}
