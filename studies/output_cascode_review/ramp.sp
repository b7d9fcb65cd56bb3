* output cascode review : ramp on the sampling capacitor
* ---------------------------------------------------------------------------
* ramp.sp : sampled ramp with an optional output step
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
.param c_ramp      = 100f
.param vsample     = 1.0
.param v_start     = 0.3
.param v_end       = 0.3
.param v_quiet     = 0.5
.param t_step      = 10n
.param t_edge_out  = 10n
.param t_track     = 60n
.param t_short     = 34n
.param t_edge      = 100p
.param n_lead      = 10
.param t_period    = {t_track + t_short}
.param t_lead      = {n_lead * t_period}
.param t_release   = {t_lead + t_track}
.param t_stop      = {t_release + 80n}

.csparam t_lead    = {t_lead}
.csparam t_release = {t_release}

* The trapezoidal rule rings on the source currents, so Gear is used.
.options method=gear
.tran 0.1n {t_stop} 0 0.5n

* ---------------------------------------------------------------------------
* Cell, reference and cascode bias
* ---------------------------------------------------------------------------
Xdut    iref    vcasc iout1 iout2 iout3 iout4 iramp 0 rampsink

Iref    0       iref  {iref_ua*1e-6}
Eline   vline   0     iref 0 1
Vshift  vtarget vline {vcasc_shift}

* bias branch, a resistance or a diode-connected device as in step.sp
Bbias   vcasc   vtarget I = {diode} > 0.5
+                       ? {i_bias}*(exp(min((v(vcasc)-v(vtarget))/({r_casc}*{i_bias}), 30)) - 1)
+                       : (v(vcasc)-v(vtarget))/{r_casc}
Cdec    vcasc   0     {c_dec}

* second branch, used only by the cell whose output cascodes have their own line
Bsplit  vcascout vtarget I = {diode} > 0.5
+                       ? {i_bias}*(exp(min((v(vcascout)-v(vtarget))/({r_casc}*{i_bias}), 30)) - 1)
+                       : (v(vcascout)-v(vtarget))/{r_casc}

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
Vout1   iout1   0     PWL(0 {v_start} {t_release+t_step} {v_start}
+                         {t_release+t_step+t_edge_out} {v_end})
Vout2   iout2   0     {v_quiet}
Vout3   iout3   0     {v_quiet}
Vout4   iout4   0     {v_quiet}

* ---------------------------------------------------------------------------
* Sampling switch and ramp capacitor
* ---------------------------------------------------------------------------
* The switch is closed at time zero, so the operating point holds the ramp
* node at vsample and the lines start settled.
Vsample vin     0     {vsample}
Ssample ramp    vin   ctl 0 sample
Cramp   ramp    0     {c_ramp}
Vsense  ramp    iramp 0
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e12

* regular cycles, a track, then the measured ramp
Vlead   ctl     ctla  PULSE(1 0 {t_track} {t_edge} {t_edge} {t_short - t_edge} {t_period} {n_lead})
Vlast   ctla    0     PWL(0 0 {t_release} 0 {t_release + t_edge} -1)

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.control
run

let iramp  = i(vsense)
let iquiet = -i(vout2)
let vramp  = v(ramp)
let line   = abs(v(vcasc) - v(vtarget)) * 1e3

meas tran t_half_abs when vramp=0.5 fall=last
meas tran t_low_abs  when vramp=0.3 fall=last
meas tran iramp_high find iramp when vramp=0.9 fall=last
meas tran iramp_low  find iramp when vramp=0.4 fall=last
meas tran quiet_zero find iquiet at=0
let quiet_abs = abs(100 * (iquiet / quiet_zero - 1))
let t_lead_end = t_lead - 1e-9

* Peaks are taken over the measured ramp only. At each track edge the ideal
* switch charges the node in picoseconds, and those spikes say nothing about
* a real switch. The mean over the lead cycles includes them.
meas tran line_ramp  max line      from=$&t_release to=$&t_low_abs
meas tran quiet_avg  avg iquiet    from=0 to=$&t_lead_end
meas tran ramp_floor min vramp     from=0 to=$&t_lead_end
meas tran quiet_ramp max quiet_abs from=$&t_release to=$&t_low_abs

let cross_half = (t_half_abs - t_release) * 1e9
let cross_low  = (t_low_abs - t_release) * 1e9
let ramp_high  = iramp_high * 1e6
let ramp_low   = iramp_low * 1e6
let quiet_mean = 100 * (quiet_avg / quiet_zero - 1)

echo "cross_half_ns = $&cross_half"
echo "cross_low_ns = $&cross_low"
echo "iramp_09_ua = $&ramp_high"
echo "iramp_04_ua = $&ramp_low"
echo "line_ramp_mv = $&line_ramp"
echo "quiet_mean_pct = $&quiet_mean"
echo "quiet_ramp_pct = $&quiet_ramp"
echo "ramp_floor_v = $&ramp_floor"
.endc

.end
