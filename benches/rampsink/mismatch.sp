* mismatch : branch-to-branch mismatch of one sample, outputs at 0.5 V, ramp node at 0.65 V

* signoff draws the sample's mismatch from its seed. Each figure is
* 100 (I_a/I_b n_b/n_a - 1), with n the nominal current of each branch, so
* a sample without mismatch prints zero. bound_pct is the largest magnitude
* of the five, for the own row that holds every sample.
.include $ROOT/build/netlist/bench_bias.spice
.include $ROOT/benches/standin.spice

Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0 rampsink

* reference and cascode bias
Xbias  iref vcasc vcasco bias_standin

* outputs at mid-range, ramp node at its mid-ramp level
Vout1  iout1 0 0.5
Vout2  iout2 0 0.5
Vout3  iout3 0 0.5
Vout4  iout4 0 0.5
Vramp  iramp 0 0.65

.csparam ramp_ratio = {ramp_ratio}

.control
op
let i1    = -i(vout1)
let i2    = -i(vout2)
let i3    = -i(vout3)
let i4    = -i(vout4)
let iramp = -i(vramp)

let out12 = 100 * (i1 / i2 - 1)
let out23 = 100 * (i2 / i3 - 1)
let out34 = 100 * (i3 / i4 - 1)
let out41 = 100 * (i4 / i1 - 1)
let ramp1 = 100 * (iramp / i1 / ramp_ratio - 1)
echo "out12_pct = $&out12"
echo "out23_pct = $&out23"
echo "out34_pct = $&out34"
echo "out41_pct = $&out41"
echo "ramp1_pct = $&ramp1"

let bound = abs(out12)
foreach figure out23 out34 out41 ramp1
    if abs($figure) > bound
        let bound = abs($figure)
    end
end
echo "bound_pct = $&bound"
.endc

.end
