* precharge_rs : diode node and line precharged with R_s bypassed, cascode lines charged from 0 V by their bias branches
.options method=gear
.param t_delay = 2n
.param v_pre = 0.6
.param i_limit = 0.5
.param t_stop  = 300u
.param t_release = 1u
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0$PORT rampsink

* reference current, the line held at v_pre until it starts
* the source loses compliance within 0.1 V of the 1.2 V supply, as a PMOS mirror would
Von   on 0 PWL(0 0 1n 0 2n 1)
Bref  0 iref I = {iref_ua*1e-6} * v(on) * min(1, max(0, (1.2 - v(iref)) / 0.1))
Vpre  pre 0 {v_pre}
Shold iref pre hold 0 holdsw
Vhold hold 0 PWL(0 1 {t_release} 1 {t_release + 0.5n} 0)
Vrsctl rsctl 0 PWL(0 1 {t_release} 1 {t_release + 0.5n} 0)
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e15

* cascode lines: the precharged line plus the shift, each from a bias branch that
* starts at t_delay, through r_bias, and sources at most i_limit uA
Btarget vtarget 0 V = {(v_pre + vcasc_shift)} * (time > t_delay ? 1 : 0)
Bcasc   0 vcasc  I = min(i_limit * 1u, (v(vtarget) - v(vcasc)) / r_bias)
Bcasco  0 vcasco I = min(i_limit * 1u, (v(vtarget) - v(vcasco)) / r_bias)
*OWN Bcascr 0 vcascr0 I = min(i_limit * 1u, (v(vtarget) - v(vcascr0)) / r_bias)

Vout1 iout1 0 0.5
Vout2 iout2 0 0.5
Vout3 iout3 0 0.5
Vout4 iout4 0 0.5
Vramp iramp 0 0.65

.csparam t_stop = {t_stop}
.tran 10n {t_stop} 0 100n

.control
run
let tf = t_stop - 100n
let ir = -i(vramp)
let i1 = -i(vout1)
meas tran irf find ir at=$&tf
meas tran i1f find i1 at=$&tf
meas tran linef find v(iref) at=$&tf
meas tran irpk max ir
meas tran linepk max v(iref)
let ramp_final_ua = irf * 1e6
let out_final_ua = i1f * 1e6
let overshoot_pct = 100 * (irpk / irf - 1)
let line_over_mv = 1e3 * (linepk - linef)
echo "ramp_final_ua = $&ramp_final_ua"
echo "out_final_ua = $&out_final_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "line_over_mv = $&line_over_mv"
wrdata startup.txt v(iref) v(vcasco) ir i1
.endc
.end
