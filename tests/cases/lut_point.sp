* lut_point : one device at one bias, checked against its table
*
* point.spice, written by tests/test_tables.py, holds the corner, the
* temperature, the gate, drain and body sources (vg, vd, vb), the device
* xdut and the name of its model instance ($model), a noiseless sense of its
* drain current (v(sn)), and the gate and drain voltages 1 mV either side of
* the bias (vgs_low, vgs_high, vds_low, vds_high). Every figure is a
* magnitude.

.include point.spice

.control
set noaskquit

* The model's own values at the bias
op
let vth_v      = abs(@m.xdut.{$model}[vth])
let vdsat_v    = abs(@m.xdut.{$model}[vdsat])
let gm_model_s = abs(@m.xdut.{$model}[gm])
print vth_v vdsat_v gm_model_s

* Drain current, gm, gds and gmb at the terminals by central differences
* over +-1 mV of gate, drain and body
dc vg $vgs_low $vgs_high 1e-3
let id_a = abs(i(vd)[1])
let gm_s = abs(i(vd)[2] - i(vd)[0]) / 2e-3
print id_a gm_s
dc vd $vds_low $vds_high 1e-3
let gds_s = abs(i(vd)[2] - i(vd)[0]) / 2e-3
print gds_s
dc vb -1e-3 1e-3 1e-3
let gmb_s = abs(i(vd)[2] - i(vd)[0]) / 2e-3
print gmb_s

* C_gg, and C_dd and C_gd, from the imaginary part of the admittance at 1 kHz
ac lin 1 1e3 1e3
let cgg_f = abs(imag(i(vg))) / (2 * pi * 1e3)
print cgg_f
alter vg ac = 0
alter vd ac = 1
ac lin 1 1e3 1e3
let cdd_f = abs(imag(i(vd))) / (2 * pi * 1e3)
let cgd_f = abs(imag(i(vg))) / (2 * pi * 1e3)
print cdd_f cgd_f

* Drain noise density at the table's two frequencies
alter vd ac = 0
alter vg ac = 1
noise v(sn) vg lin 2 1e3 1e7
setplot previous
let sfl_a2 = onoise_spectrum[0]^2
let sth_a2 = onoise_spectrum[1]^2
print sfl_a2 sth_a2
quit
.endc

.end
