* ramp : 100 fF ramp, first ramp after a hold against repeated ramps

* The node is sampled to 1.0 V through a switch and released into the cell.
* Five ramps of 34 ns each set a steady state. Ramp A follows 10 us in
* track, which keeps iramp above 0.3 V as the ports table requires. Ramp B
* follows 10 us with the node left at 0 V, which the ports table forbids;
* its error is printed for the record and judged by no row.
.include $ROOT/build/netlist/bench_bias.spice
.include $ROOT/benches/standin.spice
.param cramp       = 100f
.param vsample     = 1.0
.param t_track     = 60n
.param t_short     = 34n
.param t_edge      = 100p
.param t_idle      = 10u
.param t_ramp      = 50n
.param n_lead      = 5
.param t_period    = {t_track + t_short}
.param t_lead      = {n_lead * t_period}
.param t_a         = {t_lead + t_idle}
.param t_b         = {t_a + t_ramp + t_idle + t_track}
.param t_stop      = {t_b + t_ramp}

Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0 rampsink

* reference and cascode bias
Xbias  iref vcasc vcasco bias_standin

* outputs at mid-range
Vout1  iout1 0 0.5
Vout2  iout2 0 0.5
Vout3  iout3 0 0.5
Vout4  iout4 0 0.5

* sampling switch and ramp capacitor
Vin     vin   0     {vsample}
Ssample ramp  vin   ctl 0 sample
Cramp   ramp  0     {cramp}
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Track is ctl = 1. Steady ramps, then the hold and ramp A, then the node
* is released to fall to 0 V, tracked for 60 ns and released for ramp B.
Vsteady ctl   ctlb  PULSE(1 0 {t_track} {t_edge} {t_edge} {t_short - t_edge} {t_period} {n_lead})
Vevents ctlb  0     PWL(0 0 {t_lead} 0 {t_a} 0 {t_a + t_edge} -1
+                       {t_a + t_ramp + t_idle} -1 {t_a + t_ramp + t_idle + t_edge} 0
+                       {t_b} 0 {t_b + t_edge} -1)

.csparam n_lead  = {n_lead}
.csparam t_short = {t_short}
.tran 0.05n {t_stop} 0 1n

.control
set num_threads=1
run

* releases: the steady ramps, then ramp A, then ramp B
let fall_a = n_lead + 1
let fall_b = n_lead + 2
meas tran s_start when v(ctl)=0.5 fall=$&n_lead
meas tran a_start when v(ctl)=0.5 fall=$&fall_a
meas tran b_start when v(ctl)=0.5 fall=$&fall_b

* Times are taken as trig-targ delays, because a crossing time measured
* from zero is rounded to 10 ps at 10 us.
meas tran s_time trig v(ramp) val=0.95 fall=1 td=$&s_start targ v(ramp) val=0.45 fall=1 td=$&s_start
meas tran s_cross when v(ramp)=0.45 fall=1 td=$&s_start
meas tran a_time trig v(ramp) val=0.95 fall=1 td=$&a_start targ v(ramp) val=0.45 fall=1 td=$&a_start
meas tran b_time trig v(ramp) val=0.95 fall=1 td=$&b_start targ v(ramp) val=0.45 fall=1 td=$&b_start

* segments of ramp A, 0.1 V each, and the one about 0.65 V
meas tran a_seg1 trig v(ramp) val=0.95 fall=1 td=$&a_start targ v(ramp) val=0.85 fall=1 td=$&a_start
meas tran a_seg2 trig v(ramp) val=0.85 fall=1 td=$&a_start targ v(ramp) val=0.75 fall=1 td=$&a_start
meas tran a_seg3 trig v(ramp) val=0.75 fall=1 td=$&a_start targ v(ramp) val=0.65 fall=1 td=$&a_start
meas tran a_seg4 trig v(ramp) val=0.65 fall=1 td=$&a_start targ v(ramp) val=0.55 fall=1 td=$&a_start
meas tran a_seg5 trig v(ramp) val=0.55 fall=1 td=$&a_start targ v(ramp) val=0.45 fall=1 td=$&a_start
meas tran a_seg6 trig v(ramp) val=0.45 fall=1 td=$&a_start targ v(ramp) val=0.35 fall=1 td=$&a_start
meas tran a_mid  trig v(ramp) val=0.70 fall=1 td=$&a_start targ v(ramp) val=0.60 fall=1 td=$&a_start

* Errors are the time from 0.95 V to 0.45 V against the steady ramp's,
* referred to the input at the steady slope; a shorter time reads low.
* The repeat error is printed as a magnitude for its row.
let slope      = 0.5 / s_time
let repeat_err = 1e3 * slope * (a_time - s_time)
let zero_err   = 1e3 * slope * (b_time - s_time)
let repeat_abs = abs(repeat_err)

* A steady ramp that does not reach 0.45 V within its 34 ns would be timed
* on the next ramp, so the error is printed as 999 mV, which fails its row.
if s_cross > s_start + t_short
    let repeat_abs = 999
    let zero_err   = -999
end

* capacitor current in each segment, against the one about 0.65 V
let seg = vector(6)
let seg[0] = 0.1 / a_seg1
let seg[1] = 0.1 / a_seg2
let seg[2] = 0.1 / a_seg3
let seg[3] = 0.1 / a_seg4
let seg[4] = 0.1 / a_seg5
let seg[5] = 0.1 / a_seg6
let mid = 0.1 / a_mid
let slope_change = 100 * (vecmax(seg) - vecmin(seg)) / mid
let icap_mid = 1e6 * mid * @cramp[capacitance]

echo "repeat_err_mv = $&repeat_abs"
echo "zero_err_mv = $&zero_err"
echo "slope_change_pct = $&slope_change"
echo "icap_ua = $&icap_mid"
.endc

.end
