* output cascode review : output step coupled into the cascode line
* ---------------------------------------------------------------------------
* step.sp : output drain step against ramp sink and other outputs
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
.param diode       = 0
.param i_bias      = 0.5u
.param c_dec       = 0
.param c_couple    = 0
.param v_low       = 0.3
.param v_high      = 1.2
.param v_quiet     = 0.5
.param steppers    = 1
.param c_ramp      = 100f
.param t_edge      = 10n
.param t_up        = 0.1u
.param t_down      = 2.1u
.param t_stop      = 4.1u
.param t_window    = 40n
.param t_tail      = 1u

.param v_low3  = {steppers > 2 ? v_low : v_quiet}
.param v_high3 = {steppers > 2 ? v_high : v_quiet}

.csparam t_up     = {t_up}
.csparam t_down   = {t_down}
.csparam t_stop   = {t_stop}
.csparam c_ramp   = {c_ramp}
.csparam t_window = {t_window}
.csparam t_tail   = {t_tail}

* The trapezoidal rule rings on the source currents, so Gear is used.
.options method=gear
.tran 0.1n {t_stop} 0 1n

* ---------------------------------------------------------------------------
* Cell, reference and cascode bias
* ---------------------------------------------------------------------------
Xdut    iref    vcasc iout1 iout2 iout3 iout4 iramp 0 rampsink

Iref    0       iref  {iref_ua*1e-6}
Eline   vline   0     iref 0 1
Vshift  vtarget vline {vcasc_shift}

* The bias branch is either a resistance or a diode-connected device carrying
* i_bias whose small-signal resistance is r_casc. The diode sinks any current
* but sources at most i_bias, as the real branch does.
Bbias   vcasc   vtarget I = {diode} > 0.5
+                       ? {i_bias}*(exp(min((v(vcasc)-v(vtarget))/({r_casc}*{i_bias}), 30)) - 1)
+                       : (v(vcasc)-v(vtarget))/{r_casc}
Cdec    vcasc   0     {c_dec}

* second branch, used only by the cell whose output cascodes have their own line
Bsplit  vcascout vtarget I = {diode} > 0.5
+                       ? {i_bias}*(exp(min((v(vcascout)-v(vtarget))/({r_casc}*{i_bias}), 30)) - 1)
+                       : (v(vcascout)-v(vtarget))/{r_casc}

* track of output 1 beside the cascode line
Ccouple iout1   vcasc {c_couple}

* ---------------------------------------------------------------------------
* Outputs and ramp node
* ---------------------------------------------------------------------------
Vout1   iout1   0     PWL(0 {v_low} {t_up} {v_low} {t_up+t_edge} {v_high}
+                         {t_down} {v_high} {t_down+t_edge} {v_low})
Vout2   iout2   0     {v_quiet}
Vout3   iout3   0     PWL(0 {v_low3} {t_up} {v_low3} {t_up+t_edge} {v_high3}
+                         {t_down} {v_high3} {t_down+t_edge} {v_low3})
Vout4   iout4   0     PWL(0 {v_low3} {t_up} {v_low3} {t_up+t_edge} {v_high3}
+                         {t_down} {v_high3} {t_down+t_edge} {v_low3})
Vramp   iramp   0     0.65

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.control
run

let line  = (v(vcasc) - v(vtarget)) * 1e3
let iramp  = -i(vramp)
let iquiet = -i(vout2)
let gate   = v(iref) * 1e6
meas tran ramp_zero  find iramp  at=$&t_up
meas tran quiet_zero find iquiet at=$&t_up
meas tran gate_zero  find gate   at=$&t_up
let gate_abs  = abs(gate - gate_zero)
let ramp_dev  = 100 * (iramp / ramp_zero - 1)
let quiet_dev = 100 * (iquiet / quiet_zero - 1)
let ramp_abs  = abs(ramp_dev)
let quiet_abs = abs(quiet_dev)

* charge error on the ramp capacitor within one ramp, as input voltage
let charge = integ(iramp - ramp_zero) / c_ramp * 1e3

* windows after the rising and the falling edge
let starts = vector(2)
let ends   = vector(2)
let starts[0] = t_up
let starts[1] = t_down
let ends[0]   = t_down - 1e-9
let ends[1]   = t_stop - 1e-9
let k = 0
foreach edge up down
  let t_from = starts[k]
  let t_to   = ends[k]
  meas tran line_max   max line      from=$&t_from to=$&t_to
  meas tran line_min   min line      from=$&t_from to=$&t_to
  meas tran ramp_max   max ramp_abs  from=$&t_from to=$&t_to
  meas tran quiet_max  max quiet_abs from=$&t_from to=$&t_to
  let t_ramp = t_from + t_window
  let t_late = t_from + t_tail
  meas tran gate_max   max gate_abs  from=$&t_from to=$&t_to
  meas tran ramp_tail  find ramp_dev at=$&t_late
  meas tran charge_at  find charge   at=$&t_from
  let charge_abs = abs(charge - charge_at)
  meas tran charge_max max charge_abs from=$&t_from to=$&t_ramp
  let line_peak = line_min
  if abs(line_max) > abs(line_min)
    let line_peak = line_max
  end
  * settling of the ramp current to 0.1 % of its value before the step
  let settle = 0
  if ramp_max > 0.1
    meas tran t_settle when ramp_abs=0.1 cross=last from=$&t_from to=$&t_to
    let settle = (t_settle - t_from) * 1e9
  end
  echo "line_{$edge}_mv = $&line_peak"
  echo "ramp_{$edge}_pct = $&ramp_max"
  echo "quiet_{$edge}_pct = $&quiet_max"
  echo "tail_{$edge}_pct = $&ramp_tail"
  echo "gate_{$edge}_uv = $&gate_max"
  echo "charge_{$edge}_mv = $&charge_max"
  echo "settle_{$edge}_ns = $&settle"
  let k = k + 1
end
.endc

.end
