* compliance : output share over the output range, and output line sensitivity

* Two copies of the cell, each with its own reference. The first has its
* outputs swept together over the compliance range, 0.3 V to vdd, against
* the ramp sink at 0.65 V. The second feeds a pfet_01v8_lvt diode from each
* output to a load supply swept over 1.1 V to 1.4 V, as the blocks that it
* biases do.
.include $ROOT/build/netlist/bench_bias.spice
.include $ROOT/benches/standin.spice

* share: reference and cascode bias, outputs on one ideal source
Xsbias  sref scasc scasco bias_standin
Xshare  sref scasc scasco s1 s2 s3 s4 sramp 0 rampsink
Vs1    s1    vout 0
Vs2    s2    vout 0
Vs3    s3    vout 0
Vs4    s4    vout 0
Vout   vout  0    0.5
Vsramp sramp 0    0.65

* line: reference and cascode bias of its own, outputs on diode loads
Xlbias  lref lcasc lcasco bias_standin
Xline   lref lcasc lcasco d1 d2 d3 d4 lramp 0 rampsink
Vlramp lramp 0 0.65
Vload  vload 0 {vdd}
Vd1    d1 l1 0
Vd2    d2 l2 0
Vd3    d3 l3 0
Vd4    d4 l4 0
Xload1 l1 l1 vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Xload2 l2 l2 vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Xload3 l3 l3 vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Xload4 l4 l4 vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=1

.csparam vdd_top = {vdd}

.control
set num_threads=1

* share: every output against half the ramp current, 0.3 V to vdd
dc Vout 0.3 $&vdd_top 0.01
let half  = -i(vsramp) / 2
let ratio = 0
foreach k 1 2 3 4
    let err = vecmax(100 * abs(-i(vs$k) / half - 1))
    if err > ratio
        let ratio = err
    end
end
echo "ratio_pct = $&ratio"

* line: (max - min) / I(1.2 V) / 0.3 V of each loaded output
dc Vload 1.1 1.4 0.01
let line = 0
foreach k 1 2 3 4
    let iout = -i(vd$k)
    meas dc inom find iout at=1.2
    let sens = 100 * (vecmax(iout) - vecmin(iout)) / inom / 0.3
    if sens > line
        let line = sens
    end
end

echo "line_pct_per_v = $&line"
.endc

.end
