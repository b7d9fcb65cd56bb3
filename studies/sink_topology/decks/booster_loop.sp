* booster_loop : loop gain of the booster by Middlebrook's double injection

* The loop is broken at the booster output. Vloop lies in series between
* the booster output (vg) and the ramp cascode gate (gcasc), and Iloop
* injects into vg; both sit in the cell. The first AC run drives Vloop and
* gives T_v = -v(vg)/v(gcasc), the second drives Iloop and gives T_i as the
* current into the booster output over the current into the gate.
* T = (T_v T_i - 1)/(T_v + T_i + 2), written to loop_gain.txt. The ramp node carries the 100 fF
* capacitor and is held at vport through rhold in series with lhold: 1 GH,
* open above 1 kHz, for the ramp, or a short with the switch's 100 Ohm for
* the track state and the noise bench.
.include bench_bias.spice
.include standin.spice
.param cramp = 100f

Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0 vdd rampsink

* reference, cascode bias and supply
Xbias   iref vcasc vcasco bias_standin
Vsupply vdd  0     {vdd}

* outputs at mid-range
Vout1  iout1 0 0.5
Vout2  iout2 0 0.5
Vout3  iout3 0 0.5
Vout4  iout4 0 0.5

* ramp capacitor, node held at DC only
Cramp  ramp  0     {cramp}
Lhold  ramp  vmid  {lhold}
Rhold  vmid  vhold {rhold}
Vhold  vhold 0     {vport}

.control
set num_threads=1
op
let vx_v = v(xdut.sink)
let vg_v = v(xdut.vg)
let supply_ua = -i(vsupply) * 1e6
echo "loop_vx_v = $&vx_v"
echo "loop_vg_v = $&vg_v"
echo "loop_supply_ua = $&supply_ua"

* voltage injection
alter @v.xdut.vloop[acmag] = 1
alter @i.xdut.iloop[acmag] = 0
ac dec 40 1k 10g
let tv = -v(xdut.vg) / v(xdut.gcasc)

* current injection
alter @v.xdut.vloop[acmag] = 0
alter @i.xdut.iloop[acmag] = 1
ac dec 40 1k 10g
let iv = i(v.xdut.vloop)
let ti = -(1 + iv) / iv
let t  = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag   = mag(t)
let tphase = 180 / pi * cph(t)
let tdb    = 20 * log10(tmag)
wrdata loop_gain.txt tdb tphase
meas ac loop_dc find tmag at=1e3
let dc_db   = 20 * log10(loop_dc)
let peak_db = vecmax(tdb)
echo "loop_dc_db = $&dc_db"
echo "loop_peak_db = $&peak_db"

* A loop whose gain never reaches 0 dB has no unity-gain frequency, and
* its two figures are left out of the log.
if peak_db > 0
    meas ac ugf when tmag=1 fall=last
    meas ac phase_u find tphase at=$&ugf
    let pm      = 180 + phase_u
    let ugf_mhz = ugf / 1e6
    echo "loop_ugf_mhz = $&ugf_mhz"
    echo "loop_pm_deg = $&pm"
end
.endc

.end
