* output cascode review : capacitance of the cascode line
* ---------------------------------------------------------------------------
* line.sp : cascode-line and output capacitance at 1 MHz
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Kit and conditions
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include rampsink.spice

.param iref_ua     = 1.0
.param vcasc_shift = 0.23
.param f_probe     = 1e6

.csparam f_probe = {f_probe}

* ---------------------------------------------------------------------------
* Cell, reference and cascode bias
* ---------------------------------------------------------------------------
Xdut   iref  vcasc iout1 iout2 iout3 iout4 iramp 0 rampsink

Iref   0     iref  {iref_ua*1e-6}
Eline  vline 0     iref 0 1
Vshift vcasc vline DC {vcasc_shift} AC 1

* outputs together, ramp node at mid-range
Vout   iout  0     DC 0.5 AC 0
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

  * cascode line driven, outputs held
  alter Vshift acmag = 1
  alter Vout acmag = 0
  ac lin 1 $&f_probe $&f_probe
  let line_c = real(-imag(i(vshift)) / (2 * pi * f_probe) * 1e15)
  echo "line_{$volts}_ff = $&line_c"

  * outputs driven, cascode line held
  alter Vshift acmag = 0
  alter Vout acmag = 1
  ac lin 1 $&f_probe $&f_probe
  let out_c = real(imag(i(vout1)) / (2 * pi * f_probe) * 1e15)
  echo "out_{$volts}_ff = $&out_c"
end
.endc

.end
