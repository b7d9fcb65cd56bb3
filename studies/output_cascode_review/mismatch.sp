* output cascode review : branch mismatch
* ---------------------------------------------------------------------------
* mismatch.sp : one mismatch sample at three output voltages
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Kit and conditions
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.options seed=1
.include rampsink.spice

.param iref_ua     = 1.0
.param vcasc_shift = 0.23

* ---------------------------------------------------------------------------
* Cell, reference and cascode bias
* ---------------------------------------------------------------------------
Xdut   iref  vcasc iout1 iout2 iout3 iout4 iramp 0 rampsink

Iref   0     iref  {iref_ua*1e-6}
Eline  vline 0     iref 0 1
Vshift vcasc vline {vcasc_shift}

* outputs together, ramp node at mid-range
Vout   iout  0     0.5
Vout1  iout  iout1 0
Vout2  iout  iout2 0
Vout3  iout  iout3 0
Vout4  iout  iout4 0
Vramp  iramp 0     0.65

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.control
foreach volts 0.3 0.5 1.2
  alter Vout dc = $volts
  op
  let ramp = -i(vramp) * 1e6
  echo "ramp_{$volts}_ua = $&ramp"
  foreach port vout1 vout2 vout3 vout4
    let current = i($port) * 1e6
    echo "{$port}_{$volts}_ua = $&current"
  end
end
.endc

.end
