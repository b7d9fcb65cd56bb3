* review case 1 : gate-line kick after an idle ramp node
* ---------------------------------------------------------------------------
* kick.sp : ramp after idle against a steady sequence
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Kit and conditions
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include rampsink.spice

.param iref_ua     = 1.0
.param vcasc_shift = 0.23
.param cramp       = 100f
.param vsample     = 1.0
.param t_track     = 60n
.param t_short     = 34n
.param t_edge      = 100p
.param n_lead      = 20
.param t_open      = 10u
.param t_hold      = {t_track}
.param t_period    = {t_track + t_short}
.param t_lead      = {n_lead * t_period}
.param t_release   = {t_lead + t_open + t_hold}
.param t_stop      = {t_release + 80n}

.tran 0.1n {t_stop} 0 0.5n

* ---------------------------------------------------------------------------
* Cell, reference and cascode bias
* ---------------------------------------------------------------------------
Xdut   iref  vcasc iout1 iout2 iout3 iout4 iramp 0 rampsink

Iref   0     iref  {iref_ua*1e-6}
Eline  vline 0     iref 0 1
Vshift vcasc vline {vcasc_shift}

* outputs at mid-range
Vout1  iout1 0 0.5
Vout2  iout2 0 0.5
Vout3  iout3 0 0.5
Vout4  iout4 0 0.5

* ---------------------------------------------------------------------------
* Sampling switch and ramp capacitor
* ---------------------------------------------------------------------------
* The switch is closed at time zero, so the operating point holds the ramp
* node at vsample and the gate line starts settled.
Vsample vin   0     {vsample}
Ssample ramp  vin   ctl 0 sample
Cramp   ramp  0     {cramp}
Vsense  ramp  iramp 0
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e12

* regular cycles, then the open phase under test, a track, the measured ramp
Vlead   ctl   ctla  PULSE(1 0 {t_track} {t_edge} {t_edge} {t_short - t_edge} {t_period} {n_lead})
Vlast   ctla  0     PWL(0 0 {t_lead} 0 {t_lead + t_edge} -1 {t_lead + t_open} -1
+                       {t_lead + t_open + t_edge} 0 {t_release} 0 {t_release + t_edge} -1)

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.control
set num_threads=1
run

let iramp = i(vsense)
let iout  = -i(vout1)
let vramp = v(ramp)
let vgate = v(iref)

* phase edges and crossings of the measured ramp
meas tran t_open_end  when v(ctl)=0.5 rise=last
meas tran t_start     when v(ctl)=0.5 fall=last
meas tran t_half_abs  when vramp=0.5 fall=last
meas tran t_low_abs   when vramp=0.3 fall=last
let t_settled = t_open_end + 5e-9
let t_from    = t_start + 2e-9

* settled values at time zero
meas tran vgate_zero  find vgate at=0
meas tran iout_zero   find iout  at=0
meas tran iramp_zero  find iramp at=0

* gate line
meas tran vgate_low   min  vgate from=0 to=$&t_low_abs
meas tran vgate_idle  find vgate at=$&t_open_end
meas tran vgate_start find vgate at=$&t_start
meas tran vgate_peak  max  vgate from=$&t_open_end to=$&t_low_abs

* currents
meas tran iout_start  find iout  at=$&t_start
meas tran iout_peak   max  iout  from=$&t_settled to=$&t_low_abs
meas tran iramp_mean  avg  iramp from=$&t_from to=$&t_low_abs
meas tran iramp_high  find iramp when vramp=0.9 fall=last
meas tran iramp_low   find iramp when vramp=0.4 fall=last
meas tran vramp_floor min  vramp from=0 to=$&t_open_end

* figures
let cross_half = (t_half_abs - t_start) * 1e9
let cross_low  = (t_low_abs - t_start) * 1e9
let gate_low   = (vgate_low - vgate_zero) * 1e3
let gate_idle  = (vgate_idle - vgate_zero) * 1e3
let gate_start = (vgate_start - vgate_zero) * 1e3
let gate_peak  = (vgate_peak - vgate_zero) * 1e3
let out_start  = 100 * (iout_start / iout_zero - 1)
let out_peak   = 100 * (iout_peak / iout_zero - 1)
let ramp_mean  = iramp_mean * 1e6
let ramp_dc    = iramp_zero * 1e6
let ramp_high  = iramp_high * 1e6
let ramp_low   = iramp_low * 1e6

echo "cross_half_ns = $&cross_half"
echo "cross_low_ns = $&cross_low"
echo "vgate_v = $&vgate_zero"
echo "gate_low_mv = $&gate_low"
echo "gate_idle_mv = $&gate_idle"
echo "gate_start_mv = $&gate_start"
echo "gate_peak_mv = $&gate_peak"
echo "out_start_pct = $&out_start"
echo "out_peak_pct = $&out_peak"
echo "iramp_ua = $&ramp_mean"
echo "iramp_dc_ua = $&ramp_dc"
echo "iramp_09_ua = $&ramp_high"
echo "iramp_04_ua = $&ramp_low"
echo "ramp_floor_v = $&vramp_floor"
.endc

.end
