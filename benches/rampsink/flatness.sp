* flatness : ramp current over the ramp node range, 0.3 V to 1.0 V

* The reference current and the cascode bias come from the bench stand-in.
.include $ROOT/build/netlist/bench_bias.spice
.include $ROOT/benches/standin.spice

Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0 rampsink

* reference and cascode bias
Xbias  iref vcasc vcasco bias_standin

* outputs held at mid-range, ramp node swept
Vout1  iout1 0 0.5
Vout2  iout2 0 0.5
Vout3  iout3 0 0.5
Vout4  iout4 0 0.5
Vramp  iramp 0 0.65

.control
dc Vramp 0.3 1.0 0.005
let iramp = -i(vramp)
meas dc i_mid find iramp at=0.65
meas dc i_low find iramp at=0.5
meas dc i_high find iramp at=0.8
let change = 100 * (vecmax(iramp) - vecmin(iramp)) / i_mid
let rout   = 0.3 / (i_high - i_low) / 1e6
let imid_ua = i_mid * 1e6
echo "ramp_change_pct = $&change"
echo "rout_mohm = $&rout"
echo "iramp_ua = $&imid_ua"
.endc

.end
