* noise : ramp-sink drain current noise, ramp node held at 0.65 V

* The sink's drain current flows through Vramp. Hsense turns it into a
* voltage of 1 V per A, so the output spectrum of .noise is the drain
* current's noise density in A/sqrt(Hz). Hsense itself is noiseless.
* The spectrum, with each device's share of it, and the operating point are
* written to raw files in the run folder. The post-script
* (arorampbias.post.noise) adds the thermal noise of every kit resistor
* body that ngspice leaves noiseless, weights the spectrum by sinc^2 over
* the ramp time, and prints ramp_noise_mv, white_noise_mv and
* resistor_body_mv. The band starts at 1 Hz, so that flicker noise from
* upstream of the gate line is in the figure.
.include $ROOT/build/netlist/bench_bias.spice
.include $ROOT/benches/standin.spice

Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0 rampsink

* reference and cascode bias
Xbias  iref vcasc vcasco bias_standin

* outputs at mid-range, ramp node at mid-ramp
Vout1  iout1 0 0.5
Vout2  iout2 0 0.5
Vout3  iout3 0 0.5
Vout4  iout4 0 0.5
Vramp  iramp 0 0.65 ac 0
Hsense sense 0 Vramp 1

.control
op
let iramp_a = -i(vramp)
* the raw file's first column is the plot's scale; give it one of its own
let point = 0
setscale point
let iramp_ua = iramp_a * 1e6
write noise_op.raw v(iramp) iramp_a
echo "iramp_ua = $&iramp_ua"
* the last argument writes each device's share at every frequency
noise v(sense) Vramp dec 40 1 10g 1
setplot noise1
write noise_spectrum.raw
.endc

.end
