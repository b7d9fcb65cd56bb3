* step : output steps seen on vcasco, the reference branch, the gate line, the ramp sink and output 2
.options method=gear
.param t_up = 1u
.param t_dn = 21u
.param t_edge = 10n
.param t_stop = 41u
.param nstep = 1
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0$PORT rampsink
Xbias $BIAS

* output 1 steps; with nstep = 3 outputs 3 and 4 step too
Vstep vs 0 PWL(0 0.3 {t_up} 0.3 {t_up + t_edge} 1.2 {t_dn} 1.2 {t_dn + t_edge} 0.3)
Vout1 iout1 vs 0
Vout2 iout2 0 0.3
E3    e3 0 vol='nstep > 1 ? v(vs) : 0.3'
E4    e4 0 vol='nstep > 1 ? v(vs) : 0.3'
Vout3 iout3 e3 0
Vout4 iout4 e4 0
Vramp iramp 0 0.65

.csparam t_up = {t_up}
.csparam t_dn = {t_dn}
.csparam t_stop = {t_stop}
.tran 2n {t_stop} 0 5n

.control
run
let ir   = -i(vramp)
let i2   = -i(vout2)
let line = v(iref)
let rd   = 0
*WIDE let rd = v(xdut.reference_drain)
let up_end = t_dn - 10n
let t1 = t_up + 1u
let t3 = t_up + 3u
let t50 = t_up + 50n
meas tran ir0 find ir at=$&t_up
meas tran i20 find i2 at=$&t_up
meas tran line0 find line at=$&t_up
meas tran vc0 find v(vcasco) at=$&t_up
meas tran vcmax max v(vcasco) from=$&t_up to=$&up_end
meas tran vcmin min v(vcasco) from=$&t_up to=$&t_stop
meas tran linemax max line from=$&t_up to=$&t_stop
meas tran linemin min line from=$&t_up to=$&t_stop
meas tran irmax max ir from=$&t_up to=$&t_stop
meas tran irmin min ir from=$&t_up to=$&t_stop
meas tran irlatemax max ir from=$&t50 to=$&up_end
meas tran irlatemin min ir from=$&t50 to=$&up_end
meas tran i2max max i2 from=$&t_up to=$&t_stop
meas tran i2min min i2 from=$&t_up to=$&t_stop
meas tran ir1 find ir at=$&t1
meas tran ir3 find ir at=$&t3
meas tran line1 find line at=$&t1
meas tran irend find ir at=$&up_end
let vc_up_mv = 1e3 * (vcmax - vc0)
let vc_dn_mv = 1e3 * (vcmin - vc0)
let line_hi_uv = 1e6 * (linemax - line0)
let line_lo_uv = 1e6 * (linemin - line0)
let line_1us_uv = 1e6 * (line1 - line0)
let ir_hi_pct = 100 * (irmax / ir0 - 1)
let ir_lo_pct = 100 * (irmin / ir0 - 1)
let ir_late_hi_pct = 100 * (irlatemax / ir0 - 1)
let ir_late_lo_pct = 100 * (irlatemin / ir0 - 1)
let ir_1us_pct = 100 * (ir1 / ir0 - 1)
let ir_3us_pct = 100 * (ir3 / ir0 - 1)
let ir_20us_pct = 100 * (irend / ir0 - 1)
let i2_hi_pct = 100 * (i2max / i20 - 1)
let i2_lo_pct = 100 * (i2min / i20 - 1)
echo "vc_up_mv = $&vc_up_mv"
echo "vc_dn_mv = $&vc_dn_mv"
echo "line_hi_uv = $&line_hi_uv"
echo "line_lo_uv = $&line_lo_uv"
echo "line_1us_uv = $&line_1us_uv"
echo "ir_hi_pct = $&ir_hi_pct"
echo "ir_lo_pct = $&ir_lo_pct"
echo "ir_late_hi_pct = $&ir_late_hi_pct"
echo "ir_late_lo_pct = $&ir_late_lo_pct"
echo "ir_1us_pct = $&ir_1us_pct"
echo "ir_3us_pct = $&ir_3us_pct"
echo "ir_20us_pct = $&ir_20us_pct"
echo "i2_hi_pct = $&i2_hi_pct"
echo "i2_lo_pct = $&i2_lo_pct"
*WIDE meas tran rd0 find rd at=$&t_up
*WIDE meas tran rdmax max rd from=$&t_up to=$&t_stop
*WIDE meas tran rdmin min rd from=$&t_up to=$&t_stop
*WIDE let rd_hi_mv = 1e3 * (rdmax - rd0)
*WIDE let rd_lo_mv = 1e3 * (rdmin - rd0)
*WIDE echo "rd_hi_mv = $&rd_hi_mv"
*WIDE echo "rd_lo_mv = $&rd_lo_mv"
wrdata step.txt v(vcasco) line rd ir i2
.endc
.end
