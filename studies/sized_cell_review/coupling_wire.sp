* coupling_wire : the coupling bench with wiring capacitance from output 1 to vcasco

* Each ramp is released for 34 ns, so the node stays above 0.3 V as the ports
* table requires. Ramp A runs with every output held at 0.3 V. During ramp B output 1 steps
* from 0.3 V to 1.2 V in 10 ns, and during ramp C it steps back. The errors
* are the ramps' times from 0.95 V to 0.45 V against ramp A, referred to the
* input at ramp A's slope. With the ramp node then held in track, output 1
* steps up and back once more, and the largest change of output 2 in that
* window is the output figure. The change of output 2 during ramp A alone
* is printed for the record.
.param cramp   = 100f
.param vsample = 1.0
.param t_edge  = 100p
.param t_step  = 10n
.param t_delay = 10n
.param t_ramp  = 34n
.param t_wait  = 2u
.param t_a     = {t_wait}
.param t_b     = {t_a + t_ramp + t_wait}
.param t_c     = {t_b + t_ramp + t_wait}
.param t_d     = {t_c + t_ramp + t_wait}
.param t_hold  = 1u
.param t_stop  = {t_d + t_hold + t_wait}

Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0$PORT rampsink

* wiring capacitance from output 1 to the output cascode line
.param cwire = 0
Cwire iout1 vcasco {cwire}

* reference and cascode bias
Xbias iref vcasc vcasco$OWN

* output 1 steps during ramps B and C, then in track; the others stay at 0.3 V
Vout1  iout1 0 PWL(0 0.3 {t_b + t_delay} 0.3 {t_b + t_delay + t_step} 1.2
+                  {t_c + t_delay} 1.2 {t_c + t_delay + t_step} 0.3
+                  {t_d} 0.3 {t_d + t_step} 1.2 {t_d + t_hold} 1.2 {t_d + t_hold + t_step} 0.3)
Vout2  iout2 0 0.3
Vout3  iout3 0 0.3
Vout4  iout4 0 0.3

* sampling switch and ramp capacitor; track is ctl = 1
Vin     vin   0     {vsample}
Ssample ramp  vin   ctl 0 sample
Cramp   ramp  0     {cramp}
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e12
Vctl    ctl   0     PWL(0 1 {t_a} 1 {t_a + t_edge} 0 {t_a + t_ramp} 0 {t_a + t_ramp + t_edge} 1
+                       {t_b} 1 {t_b + t_edge} 0 {t_b + t_ramp} 0 {t_b + t_ramp + t_edge} 1
+                       {t_c} 1 {t_c + t_edge} 0 {t_c + t_ramp} 0 {t_c + t_ramp + t_edge} 1)

.csparam t_a = {t_a}
.csparam t_b = {t_b}
.csparam t_c = {t_c}
.csparam t_d = {t_d}
.csparam t_b_end = {t_b - t_wait / 2}
.csparam t_stop = {t_stop}
.csparam t_ramp = {t_ramp}
.tran 0.05n {t_stop} 0 1n

.control
set num_threads=1
run

* times from 0.95 V to 0.45 V, as trig-targ delays
meas tran a_time trig v(ramp) val=0.95 fall=1 td=$&t_a targ v(ramp) val=0.45 fall=1 td=$&t_a
meas tran b_time trig v(ramp) val=0.95 fall=1 td=$&t_b targ v(ramp) val=0.45 fall=1 td=$&t_b
meas tran c_time trig v(ramp) val=0.95 fall=1 td=$&t_c targ v(ramp) val=0.45 fall=1 td=$&t_c
meas tran a_cross when v(ramp)=0.45 fall=1 td=$&t_a
meas tran b_cross when v(ramp)=0.45 fall=1 td=$&t_b
meas tran c_cross when v(ramp)=0.45 fall=1 td=$&t_c

* output 2 during ramp A, and during the steps in track
let iout2 = -i(vout2)
meas tran i2_a    find iout2 at=$&t_a
meas tran i2_a_hi max  iout2 from=$&t_a to=$&t_b_end
meas tran i2_a_lo min  iout2 from=$&t_a to=$&t_b_end
meas tran i2_before find iout2 at=$&t_d
meas tran i2_high max iout2 from=$&t_d to=$&t_stop
meas tran i2_low  min iout2 from=$&t_d to=$&t_stop

let slope = 0.5 / a_time
let rise_err = 1e3 * slope * (b_time - a_time)
let fall_err = 1e3 * slope * (c_time - a_time)
let ramp_err = abs(rise_err)
if abs(fall_err) > ramp_err
    let ramp_err = abs(fall_err)
end

* A ramp that does not reach 0.45 V within its release would be timed on a
* later ramp, so the error is printed as 999 mV, which fails its row.
let latest = a_cross - t_a
if b_cross - t_b > latest
    let latest = b_cross - t_b
end
if c_cross - t_c > latest
    let latest = c_cross - t_c
end
if latest > t_ramp
    let ramp_err = 999
end
let out_dev = 100 * (i2_high - i2_before) / i2_before
if i2_before - i2_low > i2_high - i2_before
    let out_dev = 100 * (i2_before - i2_low) / i2_before
end

echo "rise_err_mv = $&rise_err"
echo "fall_err_mv = $&fall_err"
echo "ramp_err_mv = $&ramp_err"
let ramp_dev = 100 * (i2_a_hi - i2_a) / i2_a
if i2_a - i2_a_lo > i2_a_hi - i2_a
    let ramp_dev = 100 * (i2_a - i2_a_lo) / i2_a
end

echo "output_dev_pct = $&out_dev"
echo "ramp_to_output_pct = $&ramp_dev"
.endc

.end
