* rsdrop : DC drop across the series resistor from gate leakage of the line side
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0$PORT rampsink
Xbias $BIAS
Vout1 iout1 0 0.5
Vout2 iout2 0 0.5
Vout3 iout3 0 0.5
Vout4 iout4 0 0.5
Vramp iramp 0 0.65
.control
op
let drop_uv = 1e6 * (v(iref) - v(xdut.line))
let leak_pa = 1e12 * (v(iref) - v(xdut.line)) / 1.7e6
let ramp_pct = 100 * (-i(vramp) / 2e-6 - 1)
echo "drop_uv = $&drop_uv"
echo "leak_pa = $&leak_pa"
echo "ramp_pct = $&ramp_pct"
.endc
.end
