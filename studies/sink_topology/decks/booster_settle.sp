* booster_settle : capacitor current over the first 15 ns of a 100 fF ramp

* The node is held at 1.0 V from the operating point and released once.
* The capacitor current is taken from the node's slope on 20 ps steps, and
* its largest and smallest value over the window are printed against the
* current of the 0.70 V to 0.60 V segment.
.include bench_bias.spice
.include standin.spice
.param cramp     = 100f
.param vsample   = 1.0
.param t_release = 200n
.param t_edge    = 100p
.param t_stop    = {t_release + 45n}

Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0 vdd rampsink

* reference, cascode bias and supply
Xbias   iref vcasc vcasco bias_standin
Vsupply vdd  0     {vdd}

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
Vctl    ctl   0     PWL(0 1 {t_release} 1 {t_release + t_edge} 0)

.tran 10p {t_stop} 0 20p

.control
set num_threads=1
run
meas tran t_start when v(ctl)=0.5 fall=1
meas tran t_mid trig v(ramp) val=0.70 fall=1 targ v(ramp) val=0.60 fall=1
let cap    = @cramp[capacitance]
let icap   = -deriv(v(ramp)) * cap
let i_mid  = 0.1 / t_mid * cap
let w_from = t_start + 0.2e-9
let w_to   = t_start + 15e-9
meas tran icap_max max icap from=$&w_from to=$&w_to
meas tran icap_min min icap from=$&w_from to=$&w_to
meas tran vx_hold find v(xdut.sink) at=$&t_start
meas tran vx_low min v(xdut.sink) from=$&w_from to=$&w_to
meas tran vx_high max v(xdut.sink) from=$&w_from to=$&w_to
let settle_max = 100 * (icap_max / i_mid - 1)
let settle_min = 100 * (icap_min / i_mid - 1)
let icap_ua    = 1e6 * i_mid
echo "settle_max_pct = $&settle_max"
echo "settle_min_pct = $&settle_min"
echo "settle_icap_ua = $&icap_ua"
echo "settle_vx_hold_v = $&vx_hold"
echo "settle_vx_low_v = $&vx_low"
echo "settle_vx_high_v = $&vx_high"
.endc

.end
