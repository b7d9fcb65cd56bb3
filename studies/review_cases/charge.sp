* review case 3 : gate-line charging at start-up
* ---------------------------------------------------------------------------
* charge.sp : gate line charged from zero by the reference
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Kit and conditions
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include rampsink.spice

.param iref_ua     = 1.0
.param vcasc_shift = 0.23
.param t_edge      = 1n
.param t_stop      = 100u

.tran 10n {t_stop} 0 20n

* ---------------------------------------------------------------------------
* Cell, reference and cascode bias
* ---------------------------------------------------------------------------
Xdut   iref  vcasc iout1 iout2 iout3 iout4 iramp 0 rampsink

* The operating point is taken with no reference current, so the gate line
* starts at its zero-current value.
Iref   0     iref  PWL(0 0 {t_edge} {iref_ua*1e-6})
Eline  vline 0     iref 0 1
Vshift vcasc vline {vcasc_shift}

* outputs and ramp node held
Vout1  iout1 0 0.5
Vout2  iout2 0 0.5
Vout3  iout3 0 0.5
Vout4  iout4 0 0.5
Vramp  iramp 0 0.65

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.control
set num_threads=1
run

let last  = length(time) - 1
let vgate = v(iref)
let gate_final = vgate[last]
let gate_start = vgate[0]
echo "gate_start_v = $&gate_start"
echo "gate_final_v = $&gate_final"

* currents and their settling, each against its own final value
foreach port vout1 vout2 vout3 vout4 vramp
  let current = -i($port)
  let final   = current[last]
  let error   = abs(current / final - 1)
  meas tran t_$port when error=0.05 cross=last
  let settle_us = t_$port * 1e6
  let final_ua  = final * 1e6
  echo "settle_{$port}_us = $&settle_us"
  echo "final_{$port}_ua = $&final_ua"
end

let gate_90 = 0.9 * gate_final
meas tran t_gate when vgate=$&gate_90 rise=1
let gate_us = t_gate * 1e6
echo "gate_90_us = $&gate_us"
.endc

.end
