* headroom : reference cascode headroom and branch currents against nominal
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0$PORT rampsink
Xbias $BIAS
Vout1 iout1 0 0.5
Vout2 iout2 vout 0
Vout3 iout3 0 0.5
Vout4 iout4 0 0.5
Vo    vout  0 0.5
Vramp iramp 0 0.65

.control
op
let line = v(iref)
echo "line_v = $&line"
*WIDE let rc_vds   = @m.xdut.xrcasc.msky130_fd_pr__nfet_01v8_lvt[vds]
*WIDE let rc_vgs   = @m.xdut.xrcasc.msky130_fd_pr__nfet_01v8_lvt[vgs]
*WIDE let rc_vdsat = @m.xdut.xrcasc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
*WIDE let rc_vth   = @m.xdut.xrcasc.msky130_fd_pr__nfet_01v8_lvt[vth]
*WIDE let rc_margin = rc_vds - rc_vdsat
*WIDE let rc_gmid  = @m.xdut.xrcasc.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xrcasc.msky130_fd_pr__nfet_01v8_lvt[id]
*WIDE echo "rc_vds = $&rc_vds"
*WIDE echo "rc_vgs = $&rc_vgs"
*WIDE echo "rc_vdsat = $&rc_vdsat"
*WIDE echo "rc_vth = $&rc_vth"
*WIDE echo "rc_margin = $&rc_margin"
*WIDE echo "rc_gmid = $&rc_gmid"
*WIDE let oc_vgs = @m.xdut.xocasc1.msky130_fd_pr__nfet_01v8_lvt[vgs]
*WIDE echo "oc_vgs = $&oc_vgs"
let ref_vds  = @m.xdut.xref1.msky130_fd_pr__nfet_01v8_lvt[vds]
let out_vds  = @m.xdut.xout1_1.msky130_fd_pr__nfet_01v8_lvt[vds]
let sink_vds = @m.xdut.xsink1.msky130_fd_pr__nfet_01v8_lvt[vds]
let unit_vdsat = @m.xdut.xref1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let unit_gmid = @m.xdut.xref1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xref1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "ref_vds = $&ref_vds"
echo "out_vds = $&out_vds"
echo "sink_vds = $&sink_vds"
echo "unit_vdsat = $&unit_vdsat"
echo "unit_gmid = $&unit_gmid"
let e_out1 = 100 * (-i(vout1) / 1e-6 - 1)
let e_ramp = 100 * (-i(vramp) / 2e-6 - 1)
echo "err_out1_0p5_pct = $&e_out1"
echo "err_ramp_0p65_pct = $&e_ramp"

* output 2 over its range, the ramp node at 0.65 V
dc Vo 0.3 1.4 0.01
let i2 = -i(vout2) / 1e-6
let e2 = 100 * (i2 - 1)
meas dc e2_0p3 find e2 at=0.3
meas dc e2_1p2 find e2 at=1.2
let e2max = vecmax(e2)
let e2min = vecmin(e2)
echo "err_out2_max_pct = $&e2max"
echo "err_out2_min_pct = $&e2min"

* ramp node over its range
dc Vramp 0.3 1.0 0.005
let ir = -i(vramp) / 2e-6
let er = 100 * (ir - 1)
meas dc er_0p3 find er at=0.3
meas dc er_1p0 find er at=1.0
meas dc ir_mid find ir at=0.65
let flat = 100 * (vecmax(ir) - vecmin(ir)) / ir_mid
echo "flatness_pct = $&flat"
.endc
.end
