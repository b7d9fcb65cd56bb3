* output cascode review : start-up from zero
* ---------------------------------------------------------------------------
* startup.sp : gate line and cascode line charged from zero
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Kit and conditions
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include rampsink.spice

.param iref_ua     = 1.0
.param vcasc_shift = 0.23
.param r_casc      = 100k
.param i_bias      = 0.5u
.param c_dec       = 0
.param vdd         = 1.2
.param t_rise      = 10u
.param load_w      = 8.0
.param load_l      = 1.0
.param t_edge      = 1n
.param t_stop      = 100u

* The trapezoidal rule rings on the source currents, so Gear is used.
.options method=gear
.tran 10n {t_stop} 0 20n

* ---------------------------------------------------------------------------
* Cell, reference and cascode bias
* ---------------------------------------------------------------------------
Xdut    iref    vcasc iout1 iout2 iout3 iout4 iramp 0 rampsink

* The operating point is taken with no reference current and no cascode
* bias, so the gate line and the cascode line both start at 0 V.
Iref    0       iref  PWL(0 0 {t_edge} {iref_ua*1e-6})
Eline   vline   0     iref 0 1
Vshift  vtarget vline PWL(0 0 {t_edge} {vcasc_shift})

* bias branch, a diode-connected device at i_bias with 1/gm = r_casc
Bbias   vcasc   vtarget I = {i_bias}*(exp(min((v(vcasc)-v(vtarget))/({r_casc}*{i_bias}), 30)) - 1)
Cdec    vcasc   0     {c_dec}

* second branch, used only by the cell whose output cascodes have their own line
Bsplit  vcascout vtarget I = {i_bias}*(exp(min((v(vcascout)-v(vtarget))/({r_casc}*{i_bias}), 30)) - 1)

* ---------------------------------------------------------------------------
* Supply, loads and ramp node
* ---------------------------------------------------------------------------
Vdd     vdd     0     PWL(0 0 {t_rise} {vdd})
Xload1  diode1  diode1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={load_w} l={load_l}
Xload2  diode2  diode2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={load_w} l={load_l}
Xload3  diode3  diode3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={load_w} l={load_l}
Xload4  diode4  diode4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={load_w} l={load_l}
Vload1  diode1  iout1 0
Vload2  diode2  iout2 0
Vload3  diode3  iout3 0
Vload4  diode4  iout4 0
Vramp   iramp   0     0.65

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.control
run

let last   = length(time) - 1
let t_last = time[last]
let vgate = v(iref)
let vcas  = v(vcasc)
let gate_final = vgate[last]
let casc_final = vcas[last]
echo "gate_final_v = $&gate_final"
echo "casc_final_v = $&casc_final"

let gate_90 = 0.9 * gate_final
let casc_90 = 0.9 * casc_final
meas tran t_gate when vgate=$&gate_90 rise=1
meas tran t_casc when vcas=$&casc_90 rise=1
let gate_us = t_gate * 1e6
let casc_us = t_casc * 1e6
echo "gate_90_us = $&gate_us"
echo "casc_90_us = $&casc_us"

* lag of the cascode line behind its bias branch
let lag = abs(v(vcasc) - v(vtarget)) * 1e3
meas tran t_reach when lag=1 fall=1
let t_after = t_reach + 1e-9
meas tran lag_after max lag from=$&t_after to=$&t_last
let reach_us = t_reach * 1e6
echo "casc_1mv_us = $&reach_us"
echo "lag_after_mv = $&lag_after"

* currents and their settling, each against its own final value
let current_vload1 = i(vload1)
let current_vload2 = i(vload2)
let current_vload3 = i(vload3)
let current_vload4 = i(vload4)
let current_vramp  = -i(vramp)
foreach port vload1 vload2 vload3 vload4 vramp
  let current = current_$port
  let final   = current[last]
  let error   = abs(current / final - 1)
  meas tran t_$port when error=0.05 cross=last
  let settle_us = t_$port * 1e6
  let final_ua  = final * 1e6
  echo "settle_{$port}_us = $&settle_us"
  echo "final_{$port}_ua = $&final_ua"
end
.endc

.end
