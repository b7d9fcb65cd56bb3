# rampsink: distribution array and cascoded ramp sink

## 1. Design

`rampsink` copies the reference current of `rampbias` into four 1 µA outputs and one 2 µA ramp sink. Every branch is built from 0.5 µA unit `nfet_01v8_lvt` devices. Two units form the reference diode, two units form each output and four form the ramp sink. The units stand in two rows in common-centroid order, with a dummy at each end of every row, inside a p-tap guard ring.

The reference diode is cascoded as in a wide-swing mirror. Its units drain into `reference_drain` through the cascode `XRCASC`, and their gates are taken from `iref` at the top of that cascode. `XRCASC` has the size of an output cascode and its gate on `vcasco`, and it carries an output's current, so the reference units sit at the drain voltage of the output units. A plain diode would sit at V_DS = V_GS, about 0.6 V, against about 0.2 V for its copies, and every branch would copy 3 % to 6 % low.

The ramp sink and each output have their own `nfet_01v8_lvt` cascode. The ramp cascode is biased from `vcasc`, and the four output cascodes from `vcasco`, so an output that moves cannot reach the ramp through a shared cascode line. Each of the three bias lines carries a MOS capacitor of `nfet_01v8_lvt` fingers. The capacitor on the gate line sets the line's kT/C noise, which lies below 1/T and reaches the ramp whatever the filter. The capacitors on the cascode lines hold the lines against the drain swings that couple through each cascode's gate-drain capacitance.

The sizes come from the sizer (`python -m arorampbias size`), which reads the requirements of `designs/rampbias.toml` and the device tables and writes `build/sizes/rampbias.json` and the sizing report. `doc/sizing.md` is that report for the default point, with every bound, the noise budget, the headroom stack at 0.3 V and the predictions beside the figures of the recorded sign-off run. The unit's W/L, the ramp cascode and the cascode shift were chosen together, as the point that leaves the noise and flatness bounds the most even margin. The unit's area meets a Pelgrom σ of 1.149 % for an output pair at −40 °C, the 1.5 % limit less 2.7 sampling errors of a 40-sample σ. The gate-line capacitor holds the line's share of the ramp noise to 0.1 mV, and each cascode-line capacitor holds its line against the drain steps of its cascodes. The table below gives the sizes.

| Part | Device | W (µm) | L (µm) | Count |
|---|---|---|---|---|
| Unit | `nfet_01v8_lvt` | 1.81 | 16.5 | 2 reference, 2 per output, 4 ramp, 4 dummies |
| Ramp cascode | `nfet_01v8_lvt` | 12 | 0.5 | 1 |
| Output cascode | `nfet_01v8_lvt` | 6 | 0.5 | 1 per output |
| Reference cascode | `nfet_01v8_lvt` | 6 | 0.5 | 1 |
| Gate-line capacitor | `nfet_01v8_lvt` | 5 | 5 | 146 fingers |
| `vcasc` capacitor | `nfet_01v8_lvt` | 5 | 5 | 20 fingers |
| `vcasco` capacitor | `nfet_01v8_lvt` | 5 | 5 | 39 fingers |

Both cascode lines sit 0.1 V above the gate line. Against the sizes that two studies chose before the sizer existed (1.49/13.5 µm units, a 0.08 V shift, 140 and 40 fingers), the units are larger for mismatch, the shift is higher because the wide-swing diode gives the sink its full 2 µA and costs flatness at the old shift, and the capacitors follow their rules. The gate line's series resistor R_s of 1.58 MΩ, which the sizer sizes for the reference's share of the noise, belongs to the reference and is not drawn yet.

### 1.1 Sink topology

The sink-topology study (`studies/sink_topology/report.md`) chose a degenerated array: each working unit stands on its own `res_high_po` resistor of 0.35/99.54 µm (100 kΩ, a 50 mV drop) to ground, the units are 10/2.5 µm near weak inversion, the ramp cascode is 4/0.5 µm and the output and reference cascodes 2/0.5 µm, and both cascode lines sit 0.27 V above the gate line. The resistor carries the sink's saturation voltage without the channel's excess noise, so the unit can run at gm/ID near 19 and the sink's drain falls from about 0.24 V to about 0.18 V at 125 °C. On the schematic it reads 1.76 % on `ramp_slope` at worst against 7.6 % for the plain cell, with flatness at 0.234 % and noise at 1.109 mV (`studies/sink_topology/study.py` at 0692958, all 15 corners for the chosen sink and seven for the plain cell). The row is still missed at 27 °C and 125 °C, and the study's attempts table gives every topology tried, including a gain-boosted cascode from kit devices that was not kept.

The table `[sink]` of a spec point selects the topology. The sizer's default is the degenerated sink, and the template draws its resistors with three terminals (body on `vss`). The layout writer draws the plain sink only, so `designs/rampbias.toml` names `topology = "plain"`, and the sizes, ports and results below are those of the plain cell (`plan:layout:sink_topology`).

## 2. Ports

The cell has the ports below. The outputs and the ramp sink sink current from the blocks that they feed.

| Port | Direction | Description |
|---|---|---|
| `iref` | input | 1 µA reference current into the diode; also the gate line |
| `vcasc` | input | gate of the ramp cascode, the gate line plus about 0.1 V, from a bias branch of its own |
| `vcasco` | input | gates of the output cascodes and of the reference cascode, the gate line plus about 0.1 V, from a bias branch of its own |
| `iout1` to `iout4` | output | 1 µA sinks, compliance 0.3 V to VDD |
| `iramp` | output | 2 µA cascoded ramp sink, compliance 0.3 V to 1.0 V |
| `vss` | ground | ground and substrate |

`iramp` must stay at or above 0.3 V between ramps, so the converter's sampling switch must return to track when the comparator trips. A ramp node left at 0 V drives the sink into triode, and its return to saturation kicks the shared gate line, so the ramps that follow read low (section 3 gives the error after 10 µs at 0 V). An output held below 0.3 V, for example by a load that is switched off, kicks the shared gate line in the same way when it returns, so the ramps that follow read low as well.

In the layout `iref`, `vcasc`, `vcasco`, `iramp`, `iout1` and `iout2` leave at the top edge on met2, `iout3` and `iout4` at the bottom edge, and `vss` on the guard ring. `XRCASC` is placed at the end of the lower tier of output cascodes.

## 3. Results

The figures below were printed by `signoff run signoff/rampbias.toml` at commit 1612ff6 (working tree clean), on the extracted cell at all 15 corners (tt, ss, ff, sf and fs at −40 °C, 27 °C and 125 °C, 1.2 V), with the sizes of `doc/sizing.md`. `doc/signoff_run.json` records the worst figure of each row of that run. The reference current and the cascode biases are bench sources: 1 µA into `iref`, and each cascode line at the gate line plus 0.1 V through 100 kΩ, the output resistance of the bias branch to come. The rows marked "own" are the project's own rows. The table gives the worst corner of each row.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Ramp current change, 0.3 V to 1.0 V | ≤ 1 % | 0.924 % | ss_125 | met |
| Input-referred ramp noise, 100 fF, 0.8 V | ≤ 1.2 mV | 1.163 mV | ff_125 | met |
| Capacitor current change along a 100 fF ramp, 0.95 V to 0.35 V in 0.1 V segments (own) | ≤ 1 % | 7.25 % | sf_125 | not met, pending |
| First ramp after a 10 µs hold against repeated ramps (own) | ≤ 1.56 mV | 0.018 mV | fs_m40 | met |
| Output share, outputs from 0.3 V to VDD (own) | ≤ 5 % | 1.13 % | ss_125 | met |
| Output current against the load supply, 1.1 V to 1.4 V (own) | ≤ 5 %/V | 0.60 %/V | ss_m40 | met |
| Ramp error while an output steps 0.9 V (own) | ≤ 1.56 mV | 0.215 mV | ff_125 | met |
| Output change while another output steps 0.9 V, ramp node in track (own) | ≤ 1 % | 0.9995 % | sf_125 | met, no margin |
| Each branch against its nominal multiple of `iref` (own) | ≤ 2 % | 0.42 % | fs_125 | met |
| Branch ratio, worst output against half the ramp sink | ≤ 5 % | 0.52 % | fs_125 | met |
| Mismatch σ, output 1 against output 2 | ≤ 1.5 % | 1.010 % | tt_m40 | met |
| Mismatch σ, output 2 against output 3 | ≤ 1.5 % | 1.089 % | tt_m40 | met |
| Mismatch σ, output 3 against output 4 | ≤ 1.5 % | 1.127 % | tt_m40 | met |
| Mismatch σ, output 4 against output 1 | ≤ 1.5 % | 1.013 % | tt_m40 | met |
| Mismatch σ, ramp sink against output 1 | ≤ 1.5 % | 0.917 % | tt_m40 | met |
| Largest mismatch figure of any sample (own) | ≤ 4.5 % | 2.73 % | tt_m40 | met |
| Total supply current | ≤ 20 µA | not measured | | pending, no reference yet |

The cell measures 9,717 µm² and carries 559 fF of extracted wiring capacitance. With 1 µA into `iref` the ramp sink carries 2.003 µA to 2.008 µA at 0.65 V (`flatness.iramp_ua`), because the wide-swing diode sits at the drain voltage of its copies. The same run prints the change of an output during each ramp as `ramp_to_output_pct` (up to 1.42 %), which no row judges yet. It also prints the error of a ramp after 10 µs with the node at 0 V, which the ports table forbids, as `zero_err_mv`. That ramp reads up to 10.4 mV low, timed from 0.95 V to 0.45 V against the steady ramps, so a conversion timed over the whole ramp reads proportionally more.

The output change while another output steps reads 0.9995 % on the extracted cell and 0.06 % on the schematic at sf_125 (`signoff sim ... coupling --schematic`, the same sizes), so the drawn wiring into `vcasco` and the gate line sets it, and neither doubling the `vcasco` capacitor nor the gate-line capacitor moves the schematic figure. The row is met without margin, and the routing is an open item (`plan:layout:output_coupling`).

The noise figure is the weighted integral of the bench `noise` from 1 Hz to 10 GHz, from its post-script. It runs from 0.992 mV to 1.163 mV (ff_125). The sizer predicted 1.130 mV at its worst corner (sf_125), 2.8 % under the bench, and 1.127 mV against the schematic's bench at tt_125 in `tests/test_sizer.py`. About 0.4 mV of it in quadrature is the ramp cascode's own noise, which the sink's drain node lets through above gm/(2πC) of that node (sizing report, section 3). The benches feed `iref` from a noiseless source, so the reference's own noise is not in the figure. Its share must be filtered by the gate line's series resistor before the noise row can hold with the real reference.

The capacitor current along a real ramp is the figure that the cell does not meet. At gm/ID of 7.5 to 7.8, which the noise row allows at 125 °C, the sink has a V_dsat of 0.225 V to 0.231 V and sits at about 0.24 V (sizing report, section 4). A 0.3 V ramp node then leaves about 0.06 V for the cascode, which leaves saturation below about 0.4 V. Its channel then loads the ramp node, and each femtofarad of change is about 1 % of slope on 100 fF. The sizer takes a 0.1 V shift for the flatness margin, which raises the slope change from 5.64 % at 0.08 V to 7.25 %. Below 0.35 V, the end of the row's window but inside the port's range, the capacitor current falls further, so the row fails there by more.

The mismatch rows are sampled at tt only, with 40 fixed seeds at each of −40 °C, 27 °C and 125 °C, on the extracted cell. Each figure is the output pair's current ratio less its nominal ratio, so the diode's own mismatch, common to every branch, drops out. The worst pair reads 1.127 % at −40 °C against 1.119 % by Pelgrom, gm/ID × A_VT × √(1/(n_a WL) + 1/(n_b WL)), from the fitted A_VT and the table's gm/ID. `make mc` (300 samples at tt, 27 °C) was not rerun on these units. A σ about the mean cannot see a branch drawn at the wrong size, which shifts the mean. The own row `mismatch_bound` therefore holds every sample of every figure within 4.5 %, and `branch_ratio` holds each output within 5 % of half the ramp sink at every corner. The faults `mirror_doubled_ratio` and `mirror_doubled_bound` draw output 2 at twice the unit's W, in the schematic and the layout alike, and each of the two rows catches it. The fault `reference_cascode_removed` draws the plain diode again and must fail `branch_copy`.
