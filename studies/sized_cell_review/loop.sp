* loop : small-signal impedance of the iref node and the current transfer to the ramp sink
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0$PORT rampsink
Xbias $BIAS
Iac   0 iref dc 0 ac 1
Vout1 iout1 0 0.5
Vout2 iout2 0 0.5
Vout3 iout3 0 0.5
Vout4 iout4 0 0.5
Vramp iramp 0 0.65

.control
op
ac dec 50 1 1g
let z    = mag(v(iref))
let zph  = 180 / pi * cph(v(iref))
let gain = mag(i(vramp))
let z0   = z[0]
let g0   = gain[0]
let zpk  = vecmax(z) / z0
let gpk  = vecmax(gain) / g0
echo "z_dc_kohm = $&z0"
echo "z_peak_ratio = $&zpk"
echo "gain_dc = $&g0"
echo "gain_peak_ratio = $&gpk"
meas ac f3 when gain = 1.41421 fall=1
let gcut = g0 / sqrt(2)
meas ac f_ramp_3db when gain=gcut fall=1
* line capacitance from the admittance far above the diode pole
meas ac zmag1m find z at=1e6
let cline_pf = 1e12 / (2 * pi * 1e6 * zmag1m)
echo "cline_1mhz_pf = $&cline_pf"
wrdata loop.txt z zph gain
.endc
.end
