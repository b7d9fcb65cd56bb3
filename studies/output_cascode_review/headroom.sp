* output cascode review : compliance and supply sensitivity
* ---------------------------------------------------------------------------
* headroom.sp : output and ramp currents against drain voltage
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

* ramp flatness, 0.3 V to 1.0 V
dc Vramp 0.3 1.0 0.005
let iramp = -i(vramp)
meas dc ramp_mid  find iramp at=0.65
meas dc sink_low  find v(xdut.sink) at=0.3
let ramp_change = 100 * (vecmax(iramp) - vecmin(iramp)) / ramp_mid
let ramp_ua     = ramp_mid * 1e6
echo "ramp_change_pct = $&ramp_change"
echo "ramp_ua = $&ramp_ua"
echo "ramp_unit_vds_03_v = $&sink_low"
set ramp_ref = "$&ramp_mid"

* supply sweep with the diode load
dc Vdd 1.1 1.4 0.005
let iload  = i(vload)
let vdiode = v(diode)
meas dc load_nom find iload at=1.2
let last      = length(vdiode) - 1
let vd_min    = vdiode[0]
let vd_max    = vdiode[last]
let load_line = 100 * (vecmax(iload) - vecmin(iload)) / load_nom / 0.3
let load_11   = 100 * abs(iload[0] / ($ramp_ref / 2) - 1)
let load_14   = 100 * abs(iload[last] / ($ramp_ref / 2) - 1)
echo "load_line_pct_per_v = $&load_line"
echo "load_vd_min_v = $&vd_min"
echo "load_vd_max_v = $&vd_max"
echo "load_ratio_11_pct = $&load_11"
echo "load_ratio_14_pct = $&load_14"

* drain sweep of one output, ramp node at mid-range
dc Vout2 0.1 1.4 0.005
let iout  = -i(vout2)
let irmid = -i(vramp)
let ratio = 100 * (iout / (irmid / 2) - 1)
meas dc unit_03 find v(xdut.outsink2) at=0.3
meas dc floor   when ratio=-5 rise=1
echo "unit_vds_03_v = $&unit_03"
echo "floor_v = $&floor"
foreach volts 0.3 0.5 1.1 1.2
  meas dc ratio_at find ratio at=$volts
  let error = abs(ratio_at)
  echo "ratio_{$volts}_pct = $&error"
end
let last  = length(ratio) - 1
let error = abs(ratio[last])
echo "ratio_1.4_pct = $&error"
let worst = vecmax(abs(ratio[40,260]))
echo "ratio_worst_pct = $&worst"

* drain sweep of one output, ramp node at its floor
alter Vramp dc = 0.3
dc Vout2 0.3 1.4 0.005
let iout   = -i(vout2)
let irlow  = -i(vramp)
let ratio  = 100 * abs(iout / (irlow / 2) - 1)
let corner = ratio[0]
let spread = vecmax(ratio)
echo "floor_both_pct = $&corner"
echo "floor_ramp_worst_pct = $&spread"
.endc

.end
