* review case 2 : outputs without a cascode
* ---------------------------------------------------------------------------
* drain.sp : output current against drain voltage and supply
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Kit and conditions
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include rampsink.spice

.param iref_ua     = 1.0
.param vcasc_shift = 0.23
.param vdd         = 1.2
.param load_w      = 8.0
.param load_l      = 1.0

* ---------------------------------------------------------------------------
* Cell, reference and cascode bias
* ---------------------------------------------------------------------------
Xdut   iref  vcasc iout1 iout2 iout3 iout4 iramp 0 rampsink

Iref   0     iref  {iref_ua*1e-6}
Eline  vline 0     iref 0 1
Vshift vcasc vline {vcasc_shift}

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* iout1 into a PMOS diode to VDD
Vdd    vdd   0     {vdd}
Xload  diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w={load_w} l={load_l}
Vload  diode iout1 0

* iout2 swept, the others held
Vout2  iout2 0     0.5
Vout3  iout3 0     0.5
Vout4  iout4 0     0.5
Vramp  iramp 0     0.65

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
.control
set num_threads=1

* supply sweep with the diode load
dc Vdd 1.1 1.4 0.005
let iload = i(vload)
let vsg   = v(vdd) - v(diode)
meas dc iload_nom find iload at=1.2
meas dc vsg_nom   find vsg at=1.2
let vdiode = v(diode)
let last   = length(vdiode) - 1
let vd_min = vdiode[0]
let vd_max = vdiode[last]
let load_line = 100 * (vecmax(iload) - vecmin(iload)) / iload_nom / 0.3
let load_ua   = iload_nom * 1e6
echo "load_line_pct_per_v = $&load_line"
echo "load_iout_ua = $&load_ua"
echo "load_vsg_v = $&vsg_nom"
echo "load_vd_min_v = $&vd_min"
echo "load_vd_max_v = $&vd_max"
set vd_lo = "$&vd_min"
set vd_hi = "$&vd_max"

* drain sweep of one output
dc Vout2 0.2 1.4 0.005
let iout  = -i(vout2)
let iramp = -i(vramp)
let last    = length(iout) - 1
let iout_14 = iout[last]
meas dc iout_03  find iout at=0.3
meas dc iout_05  find iout at=0.5
meas dc iout_12  find iout at=1.2
meas dc iout_lo  find iout at=$vd_lo
meas dc iout_hi  find iout at=$vd_hi
meas dc iramp_nom find iramp at=0.5
let full_slope   = 100 * (iout_14 - iout_03) / iout_05 / 1.1
let window_slope = 100 * (iout_hi - iout_lo) / iout_05 / ($vd_hi - $vd_lo)
let ratio_03 = 100 * abs(iout_03 / (iramp_nom / 2) - 1)
let ratio_05 = 100 * abs(iout_05 / (iramp_nom / 2) - 1)
let ratio_12 = 100 * abs(iout_12 / (iramp_nom / 2) - 1)
let out_ua   = iout_05 * 1e6
let ramp_ua  = iramp_nom * 1e6
echo "drain_full_pct_per_v = $&full_slope"
echo "drain_window_pct_per_v = $&window_slope"
echo "ratio_03_pct = $&ratio_03"
echo "ratio_05_pct = $&ratio_05"
echo "ratio_12_pct = $&ratio_12"
echo "iout_ua = $&out_ua"
echo "iramp_ua = $&ramp_ua"
.endc

.end
