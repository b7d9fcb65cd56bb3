* linecap : capacitance of vcasco and vcasc at the operating point, from 1 MHz admittance
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0$PORT rampsink
Iref  0 iref {iref_ua*1e-6}
Eline vline 0 iref 0 1
Vsc   vbc vline {vcasc_shift}
Vco   vbo vline {vcasc_shift} ac 1
Vcc   vcc vbc 0
Rc    vcc vcasc {r_bias}
Ro    vbo vcasco {r_bias}
Vout1 iout1 0 0.5
Vout2 iout2 0 0.5
Vout3 iout3 0 0.5
Vout4 iout4 0 0.5
Vramp iramp 0 0.65
.control
ac lin 1 1e3 1e3
let y = i(vco)
let c_pf = -1e12 * imag(y) / (2 * pi * 1e3)
print c_pf
let cp = mag(c_pf)
echo "vcasco_pf = $&cp"
.endc
.end
