* supply : branch currents of rampsink, outputs at 0.5 V, ramp node at 0.65 V

* The bench stand-in feeds the reference current and the cascode bias from
* ideal sources, so the bench prints the branch currents, their ratio and
* each branch against its multiple of the reference current, and no supply
* total: the reference's own current is not in the circuit.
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

* an output carries copy_ratio times the reference, the ramp sink ramp_ratio
* times an output
.csparam ramp_ratio = {ramp_ratio}
.csparam copy_ratio = {copy_ratio}

.control
op
let iref_ua  = @i.xbias.iref[current] * 1e6
let iramp_ua = -i(vramp) * 1e6
let share    = iramp_ua / ramp_ratio
let ratio    = 0
let copy     = 100 * abs(iramp_ua / (ramp_ratio * copy_ratio * iref_ua) - 1)
echo "iref_ua = $&iref_ua"
echo "iramp_ua = $&iramp_ua"

* worst output against its share of the ramp sink and against the reference
foreach k 1 2 3 4
    let iout_ua = -i(vout$k) * 1e6
    echo "iout{$k}_ua = $&iout_ua"
    let err = 100 * abs(iout_ua / share - 1)
    if err > ratio
        let ratio = err
    end
    let err = 100 * abs(iout_ua / (copy_ratio * iref_ua) - 1)
    if err > copy
        let copy = err
    end
end
echo "branch_ratio_pct = $&ratio"
echo "copy_pct = $&copy"
.endc

.end
