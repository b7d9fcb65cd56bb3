* shift : branch currents against the level of vcasco, vcasc held at the line plus 0.08 V
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0$PORT rampsink
Iref  0 iref {iref_ua*1e-6}
Eline vline 0 iref 0 1
Vsc   vbc vline {vcasc_shift}
Vso   vbo vline 0.08
Rc    vbc vcasc {r_bias}
Ro    vbo vcasco {r_bias}
*OWN Rr vbc vcascr0 {r_bias}
Vout1 iout1 0 0.5
Vout2 iout2 0 0.5
Vout3 iout3 0 0.5
Vout4 iout4 0 0.5
Vramp iramp 0 0.65

.control
dc Vso -0.1 0.3 0.005
let er = 100 * (-i(vramp) / 2e-6 - 1)
let eo = 100 * (-i(vout1) / 1e-6 - 1)
let line = v(iref)
foreach s -0.04 0 0.04 0.08 0.12 0.16 0.2
    meas dc r_at find er at=$s
    meas dc o_at find eo at=$s
    meas dc l_at find line at=$s
    echo "shift $s ramp_pct $&r_at out_pct $&o_at line_v $&l_at"
end
meas dc s_plus2 when er=2
meas dc s_minus1 when er=-1
meas dc r_lo find er at=0.07
meas dc r_hi find er at=0.09
let slope_pct_per_10mv = (r_lo - r_hi) / 2
echo "slope_pct_per_10mv = $&slope_pct_per_10mv"
.endc
.end
