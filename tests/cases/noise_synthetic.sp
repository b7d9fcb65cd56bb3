* noise_synthetic : raw files of the noise bench's form with a chosen spectrum

* Input of tests/test_post_noise.py, which puts the .param lines of s_white
* (A^2/Hz), f_corner (Hz), i_ramp (A), low_shift and high_shift after the
* title. The circuit only gives ngspice a noise plot and an operating point
* of the bench's shape; the density is then replaced by
* s_white (1 + f_corner / f), the lowest and highest frequency are moved by
* the relative shifts, and the ramp current is set by Iload with the node
* held at 0.65 V.
.csparam s_white    = {s_white}
.csparam f_corner   = {f_corner}
.csparam low_shift  = {low_shift}
.csparam high_shift = {high_shift}

Vramp  iramp 0 0.65 ac 0
Iload  iramp 0 {i_ramp}
Hsense sense 0 Vramp 1

.control
op
let iramp_a = -i(vramp)
* the raw file's first column is the plot's scale; give it one of its own
let point = 0
setscale point
write noise_op.raw v(iramp) iramp_a
noise v(sense) Vramp dec 40 1 10g 1
setplot noise1
let onoise_spectrum = sqrt(s_white * (1 + f_corner / frequency))

* band edges, each moved alone
let low_edge  = frequency[0]
let high_edge = frequency[length(frequency) - 1]
let shifts    = 1 + low_shift * (frequency lt low_edge * 1.001) + high_shift * (frequency gt high_edge * 0.999)
let frequency = frequency * shifts
write noise_spectrum.raw onoise_spectrum
.endc

.end
