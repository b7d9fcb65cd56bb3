# rampsink first point

## 1. Chosen point

The cell `rampsink` was sized as in the table below. The unit and the gate-line capacitor are those of the first round (section 6). The unit has since been replaced by the 1.49/13.5 µm unit of `studies/sink_noise`, so this study's command now ends by reporting that `designs/rampbias.toml` differs from its chosen point. The cascodes, the shift and the three capacitors of this study stand. The ramp cascode, the output cascodes, the shift and the two cascode-line capacitors are new. The finger counts of the two cascode-line capacitors are picked in section 4.6.

| Device | Model | W (µm) | L (µm) | Count |
|---|---|---|---|---|
| Unit (reference, outputs, ramp sink, dummies) | nfet_01v8_lvt | 1.56 | 13.5 | 18 |
| Ramp cascode (`XCASC`, gate `vcasc`) | nfet_01v8_lvt | 12 | 0.5 | 1 |
| Output cascode (`XOCASC1` to `XOCASC4`, gate `vcasco`) | nfet_01v8_lvt | 6 | 0.5 | 4 |
| Gate-line capacitor finger (`iref`) | nfet_01v8_lvt | 5 | 5 | 140 |
| Ramp cascode line capacitor finger (`vcasc`) | nfet_01v8_lvt | 5 | 5 | 20 |
| Output cascode line capacitor finger (`vcasco`) | nfet_01v8_lvt | 5 | 5 | 40 |
| Cascode gate shift above the gate line | | | | 0.08 V |

The ramp_slope row cannot be met together with the specification's flatness row. No point run in this study holds both. The least worst ramp_slope of any point run in the ramp bench is 2.79 %, for a point that misses flatness with 2.48 % (section 2). The chosen point is the one with the least worst ramp_slope among the points that hold ramp_flatness at or below 0.90 % at the scan corners, which keeps 0.1 point of the 1 % limit as margin. It meets ramp_flatness at all 15 corners with 0.899 % at worst, and it misses ramp_slope at every corner, from 1.82 % at sf_m40 to 5.23 % at sf_125. Every other row of the project holds with wide margin. The stretch row output_to_output holds at all 15 corners, with 0.100 % at worst (fs_m40).

The table below gives the worst figure of each row over the 15 corners for the chosen point and for the runner-up. The runner-up is the same cell with an 8/0.5 ramp cascode, 4/0.5 output cascodes and a 0.12 V shift.

| Row | Kind | Limit | chosen worst | runner-up worst | chosen corner | runner-up corner |
|---|---|---|---|---|---|---|
| ramp_flatness | specification | 1 % | 0.899 | 0.888 | ss_125 | ss_125 |
| ramp_slope | project | 1 % | 5.234 | 5.625 | sf_125 | sf_125 |
| ramp_repeat | project | 1.56 mV | 0.026 | 0.020 | fs_125 | fs_125 |
| output_share | project | 5 % | 0.791 | 0.959 | ss_125 | ss_125 |
| output_line | project | 5 %/V | 0.759 | 0.496 | ss_m40 | ss_m40 |
| output_to_ramp | project | 1.56 mV | 0.074 | 0.072 | ss_125 | sf_125 |
| output_to_output | stretch | 1 % | 0.100 | 0.053 | fs_m40 | fs_m40 |

The runner-up has the lower ramp_slope at the five −40 °C corners and at four of the five 27 °C corners (not at sf_27), and the lower output_to_output at every corner (0.036 % to 0.053 %, against 0.073 % to 0.100 %), but its worst ramp_slope is 0.39 point higher. The unit and the gate-line capacitor keep the first round's noise constraints. The sink's gm/ID at 125 °C is 7.76 (ss_125) to 8.09 (ff_125), within the ceiling of 8.4, and the gate line's kT/C share at 125 °C is 0.095 mV to 0.099 mV (section 4.9).

The three capacitors hold 200 fingers (140 on `iref`, 20 on `vcasc` and 40 on `vcasco`), 5,000 µm² of gate, against 240 fingers and 6,000 µm² in the spec point before this round. The two cascode-line capacitors hold 1,500 µm² of that.

## 2. Why ramp_slope is out of reach

### 2.1 Attempts

The table below lists the attempts on ramp_slope. The bench figures are from the ramp and flatness benches at the telling corners (ss_125, ff_125, tt_27, ss_m40, sf_m40), the estimates from the scan at six corners (section 3.3).

| Attempt | Point | Worst ramp_slope (%) | Corner | Worst ramp_flatness (%) | Corner | Source |
|---|---|---|---|---|---|---|
| 1. Wide cascode, first round | 40/1, 0.04 V, fingers 40 and 60 | 18.68 | ss_125 | 0.670 | ss_125 | benches, section 4.1 |
| 2. Least capacitance at the ramp port | 1/0.5, 0.14 V | 2.79 | ss_125 | 2.482 | ss_125 | benches, section 4.4 |
| 3. Cascodes at the flatness ceiling | 8/0.5, 0.12 V | 5.29 | ss_125 | 0.888 | ss_125 | benches, section 4.4 |
| | 12/0.5, 0.08 V | 5.05 | ss_125 | 0.899 | ss_125 | benches, section 4.4 |
| | 16/0.5, 0.07 V | 5.90 | ss_125 | 0.852 | ss_125 | benches, section 4.4 |
| 4. Ramp cascode line capacitor | 12/0.5, 0.08 V, 4 to 40 fingers | 5.05 to 5.13 | ss_125 | | | bench, section 4.6 |
| 5. Flatness allowed up to the limit | 8/0.5, 0.10 V | 4.38 (estimate) | ss_125 | 0.952 | ss_125 | scan, section 4.3 |
| 6. Every corner, chosen point | 12/0.5, 0.08 V, fingers 20 and 40 | 5.23 | sf_125 | 0.899 | ss_125 | benches, section 4.7 |

The first attempt is the first round's point in the new circuit. Its 40 µm cascode sits near triode at the bottom of the ramp, and at ss_125 the scan gives a port capacitance of 71.1 fF at 0.35 V against 15.3 fF at 0.95 V (results.json of the study, scan entry c40x1_o20_f40x60 s0.04). The second attempt is the scan point with the least worst estimate over all shifts and sizes. Its 1/0.5 cascode adds only 2.1 fF at 0.35 V, but it needs a 0.14 V shift, which drives the sink into triode, so the DC current itself moves by 2.5 % and both rows fail. The third attempt takes the cascodes between these two, each at the least shift that holds the flatness ceiling, and reaches about 5 %. The ramp cascode line capacitor does not move the figure by more than 0.08 point, and allowing flatness up to the limit itself would gain only about 0.7 point.

### 2.2 Headroom at the bottom of the ramp

The ramp bench measures the capacitor's current in 0.1 V segments from 0.95 V down to 0.35 V. Every femtofarad that the cell adds at the ramp port at one end of that range and not at the other moves the capacitor's current by about 1 % of its 100 fF, and the DC current change along the range takes its share as well. The table below gives the headroom at ss_125 for the chosen point.

| V_cap (V) | V_x (V) | Sink V_dsat (V) | V_x − V_dsat (V) | Cascode V_DS (V) | Cascode V_GS − V_th (V) | C_port (fF) |
|---|---|---|---|---|---|---|
| 0.30 | 0.238 | 0.223 | 0.014 | 0.062 | −0.037 | 37.2 |
| 0.35 | 0.244 | 0.223 | 0.021 | 0.106 | −0.045 | 16.2 |
| 0.40 | 0.246 | 0.223 | 0.023 | 0.154 | −0.047 | 9.5 |
| 0.95 | | | | | | 5.1 |

At 125 °C the sink's V_dsat is 0.223 V and its gm/ID is 7.8, which the noise row fixes (Design review of the architecture, R3). At V_cap = 0.30 V the sink has only 0.014 V above V_dsat, and the flatness is 0.899 %. The cascode runs in weak inversion and has 0.106 V (3.1 U_T at 125 °C) across it at V_cap = 0.35 V. Its channel near the drain still holds charge there, so the port is 16.2 fF at 0.35 V against 5.1 fF at 0.95 V. Even at V_cap = 0.40 V, with 0.154 V across the cascode, the port carries 4.4 fF more than at 0.95 V. Keeping the port within 1 fF over the slope's range would therefore need more than 0.15 V across a weak-inversion cascode at 0.35 V, and with the sink's 0.223 V that is more than 0.37 V. A cascode narrow enough to add little charge runs in strong inversion, with a V_dsat of 0.13 V for 1/0.5, and its V_GS then takes the room from the sink (V_x = 0.158 V at 0.30 V for attempt 2, 0.065 V below the sink's V_dsat).

At −40 °C the sink's V_dsat falls and the cascode has 0.165 V to 0.175 V at 0.35 V. The port then changes by only 2.4 fF to 2.5 fF between 0.35 V and 0.95 V, and the slope is 1.82 % to 2.02 %. About 0.4 point of that comes from the DC current, because the sink's V_x sits 0.035 V to 0.046 V above V_dsat and R_out is 74 MΩ to 93 MΩ (section 4.8).

The figures thus point away from the cascode sizes and towards the sink. A lower sink V_dsat at 125 °C would need a higher gm/ID than the noise row allows. A gain-boosted cascode, which the sink-topology study of arorampbias architecture, section 3.5, lists as a candidate, was not run in this study.

## 3. Method

### 3.1 Runs

Every figure in sections 1 to 5 comes from one command, at commit 4d40073, when the spec point still held the unit 1.56/13.5 µm that the study starts from:

    .venv/bin/python studies/sink_first_point/study.py

Run without options, the command deletes build/studies/sink_first_point/ and runs ngspice 45 on the kit's combined model library, two runs at a time and one thread per run. Each run has its own folder with its deck, the rendered cell (`arorampbias.netlist.cell_netlist`), its own bench bias file (`arorampbias.netlist.bench_bias`, from the candidate point), a `.spiceinit` with the kit's start-up lines, `set num_threads=1` and `set norefvalue`, and the log. A run stops the study when ngspice exits with an error, when its log reports an error, a failed measure or an undefined parameter, or when a figure is missing or not a number. The tables are written to tables.md and every figure to results.json in that folder. The study takes 331 runs. The option `--reuse` keeps every finished run whose input files (deck, cell, bias file and `.spiceinit`) are unchanged and reads its log again.

Since commit 43199fe the spec point holds the unit of `studies/sink_noise`, so the same command starts from that unit and no longer gives these tables. Run on a clean clone of commit 38f5977, it made 321 runs in 42 minutes, chose a 16/0.5 µm ramp cascode, 8 µm output cascodes, a shift of 0.07 V and 4 and 40 line fingers, with `ramp_slope` at 6.50 % (sf_125, schematic), and ended by reporting that `designs/rampbias.toml` differs from the chosen point. The same command on a clean clone of commit 7fd1b1a wrote the same tables. To repeat the figures of this report, check out commit 4d40073 and run the command there.

The four project benches run unchanged. The study puts the kit's `.lib` for the process, `.temp`, `.param vdd = 1.2` and `.include rampsink.spice` ahead of each bench and points its bias and stand-in includes at the run folder's own copies. The scan deck takes the flatness bench's circuit and its `dc Vramp` sweep and adds operating points and AC runs in its own control block.

### 3.2 Stages

The study runs in the stages of the table below. Each stage's picks follow from the figures of the stages before it, so a rerun repeats the same choices.

| Stage | Points | Decks | Corners | Rule |
|---|---|---|---|---|
| First round's point | 40/1, 0.04 V | flatness, ramp and compliance benches | telling | none, record only |
| Coarse scan | 16 ramp cascodes, L = 0.5, 0.75 and 1 µm, W/L = 1 to 40 | scan, shifts 0.02 V to 0.30 V in 0.04 V steps | scan corners | each size's best shift (below) |
| Fine scan | the seven sizes with a shift that holds the ceiling | scan, ±0.01 V to ±0.03 V about that shift | scan corners | each size's best shift |
| Telling corners | the three best sizes, and the point of least estimate | ramp and flatness benches | telling | chosen and runner-up |
| Ramp line fingers | chosen, 4, 10, 20 and 40 fingers on `vcasc` | ramp bench | ss_125, tt_27 | fewest fingers within tolerance |
| Output line fingers | chosen, 4 to 60 fingers on `vcasco` | coupling bench | telling | fewest fingers within tolerance |
| Every corner | chosen and runner-up | all four benches, scan | all 15 | check only |
| Gate line | chosen, with and without the gate-line capacitor | scan | all 15 | check only |

The telling corners are ss_125, ff_125, tt_27, ss_m40 and sf_m40. The scan corners add fs_m40, where a low shift gives the worst flatness. A size's best shift is the one with the least worst slope estimate among the shifts whose worst flatness at the scan corners is at or below 0.90 %. The sizes are ranked by that estimate, and the three best are run in the benches. The chosen point is the one with the least worst bench ramp_slope among those whose bench flatness holds 0.90 %, and the runner-up is the next. A finger count is kept when each of its figures lies within 0.05 (in % or mV) of the best figure on its ladder, and the least such count is taken. The ramp line is judged by ramp_slope and ramp_repeat, the output line by output_to_output and output_to_ramp. The output cascode keeps the ramp cascode's current density (W = W_ramp / 2) throughout.

At every corner the study checks that the scan deck's flatness, computed from its own sweep, agrees with the flatness bench's printed figure within 0.005 point, and stops otherwise. Both finalists agree at all 15 corners.

### 3.3 Slope estimate

A transient ramp takes about 40 s per corner, so the scan estimates the ramp bench's figure from DC and AC runs. For each shift and corner it takes the DC ramp current I(V) from the flatness sweep and the ramp port's capacitance C_port(V) from AC runs at 50 MHz at 19 voltages from 0.30 V to 1.00 V. The time of each segment is the integral of (100 fF + C_port) / I over the segment, and the figure is formed from the segment slopes as the bench forms it. The frequency of 50 MHz is that of a 0.1 V segment of about 6 ns. It was set after scratch runs of the scan deck at 10 MHz, made while the study was written and not kept, read 1.79 % and 7.86 % at tt_27 where the ramp bench read 1.46 % and 6.54 %, for a 2/0.5 cascode at 0.18 V and for the first round's point. Section 4.4 compares the estimate with the bench at every point run in both. For the cascodes of 8 µm to 16 µm it agrees within 0.33 point. For 1/0.5 it reads 0.4 to 0.8 point low, and the cause was not isolated. The estimate ranks the sizes, and every pick rests on the bench's own figures.

## 4. Points run

### 4.1 First round's point

The table below gives the first round's point in the new circuit at the telling corners, in the flatness, ramp and compliance benches. The study no longer runs this point in the coupling bench. That bench now releases each ramp for 34 ns, so that the ramp node stays above the 0.3 V that the cell's ports table requires. The 40 µm cascode loads the port so much that at ss_m40 the ramps do not reach 0.45 V within that release, and the bench then gives no passing figure. A coupling run at ss_m40 that an earlier invocation of the same command left in the build folder found no crossing of 0.45 V in any of its three ramps.

The ramp bench shows the same limit. At ss_m40 its steady ramps do not reach 0.45 V within their 34 ns release. The bench now detects this and prints 999 mV for ramp.repeat_err_mv and −999 mV for ramp.zero_err_mv, which fails the ramp_repeat row. Before this change it timed the steady ramp on ramp A, 10 µs later, and printed a repeat figure of 498 mV that was not a repeat error. The steady time column (`ramp.steady_ns`, the bench's `s_time`) still reads 10,065 ns, because that measure still takes its target in ramp A. At the other four corners the steady ramps take 30.3 ns to 30.6 ns from 0.95 V to 0.45 V and are not affected. The slope figure at ss_m40 is taken on ramp A, whose release is 50 ns.

| Point | Corner | flatness.ramp_change_pct | flatness.rout_mohm | flatness.iramp_ua | ramp.repeat_err_mv | ramp.zero_err_mv | ramp.slope_change_pct | ramp.icap_ua | ramp.steady_ns | compliance.ratio_pct | compliance.line_pct_per_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first round | ss_125 | 0.670 | 124.430 | 1.936 | 0.072 | -8.130 | 18.680 | 1.640 | 30.503 | 0.552 | 0.355 |
| first round | ff_125 | 0.609 | 124.481 | 1.940 | 0.018 | -8.257 | 16.942 | 1.653 | 30.256 | 0.484 | 0.323 |
| first round | tt_27 | 0.357 | 120.289 | 1.921 | 0.019 | -8.400 | 6.542 | 1.633 | 30.564 | 0.228 | 0.398 |
| first round | ss_m40 | 0.353 | 111.690 | 1.901 | 999.000 | -999.000 | 4.480 | 1.609 | 10065.000 | 0.218 | 0.513 |
| first round | sf_m40 | 0.343 | 114.460 | 1.909 | 0.022 | -8.720 | 4.169 | 1.635 | 30.529 | 0.210 | 0.531 |

### 4.2 Scan

The table below gives every scan point at the six scan corners. Each corner's cell holds the DC flatness and the slope estimate, both in %.

| Cascode W/L (um) | Shift (V) | Worst flatness (%) | Corner | Worst slope estimate (%) | Corner | ss_125 (%) | ff_125 (%) | tt_27 (%) | ss_m40 (%) | sf_m40 (%) | fs_m40 (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1/0.5 | 0.02 | 6.649 | fs_m40 | 4.73 | fs_m40 | 4.154 / 2.91 | 3.850 / 2.72 | 4.672 / 3.32 | 6.360 / 4.52 | 5.228 / 3.73 | 6.649 / 4.73 |
| 1/0.5 | 0.06 | 4.549 | fs_m40 | 3.29 | fs_m40 | 3.426 / 2.44 | 3.126 / 2.27 | 3.434 / 2.51 | 4.368 / 3.16 | 3.467 / 2.56 | 4.549 / 3.29 |
| 1/0.5 | 0.10 | 2.918 | fs_m40 | 2.21 | fs_m40 | 2.871 / 2.12 | 2.553 / 1.98 | 2.406 / 1.89 | 2.808 / 2.14 | 2.050 / 1.67 | 2.918 / 2.21 |
| 1/0.5 | 0.14 | 2.482 | ss_125 | 2.01 | ss_125 | 2.482 / 2.01 | 2.129 / 1.95 | 1.536 / 1.47 | 1.561 / 1.40 | 1.020 / 1.12 | 1.618 / 1.43 |
| 1/0.5 | 0.18 | 2.252 | ss_125 | 2.47 | ff_125 | 2.252 / 2.33 | 1.855 / 2.47 | 0.916 / 1.37 | 0.750 / 1.04 | 0.488 / 0.98 | 0.769 / 1.03 |
| 1/0.5 | 0.22 | 2.086 | ss_125 | 4.13 | ff_125 | 2.086 / 3.62 | 1.671 / 4.13 | 0.626 / 1.77 | 0.391 / 1.06 | 0.301 / 1.14 | 0.390 / 1.02 |
| 1/0.5 | 0.26 | 1.924 | ss_125 | 7.08 | ff_125 | 1.924 / 6.36 | 1.552 / 7.08 | 0.577 / 2.77 | 0.293 / 1.34 | 0.292 / 1.54 | 0.280 / 1.25 |
| 1/0.5 | 0.30 | 1.805 | ss_125 | 10.28 | ff_125 | 1.805 / 9.90 | 1.508 / 10.28 | 0.648 / 4.50 | 0.339 / 1.97 | 0.392 / 2.43 | 0.314 / 1.78 |
| 2/0.5 | 0.02 | 5.556 | fs_m40 | 4.10 | fs_m40 | 3.726 / 2.82 | 3.577 / 2.72 | 4.125 / 3.10 | 5.252 / 3.88 | 4.428 / 3.31 | 5.556 / 4.10 |
| 2/0.5 | 0.06 | 3.345 | fs_m40 | 2.62 | fs_m40 | 2.830 / 2.30 | 2.656 / 2.21 | 2.701 / 2.20 | 3.146 / 2.48 | 2.493 / 2.05 | 3.345 / 2.62 |
| 2/0.5 | 0.10 | 2.105 | ss_125 | 2.02 | ss_125 | 2.105 / 2.02 | 1.906 / 1.95 | 1.574 / 1.58 | 1.599 / 1.52 | 1.172 / 1.27 | 1.711 / 1.59 |
| 2/0.5 | 0.14 | 1.586 | ss_125 | 2.14 | ss_125 | 1.586 / 2.14 | 1.382 / 2.13 | 0.826 / 1.33 | 0.712 / 1.07 | 0.522 / 0.99 | 0.758 / 1.09 |
| 2/0.5 | 0.18 | 1.322 | ss_125 | 3.16 | ff_125 | 1.322 / 3.06 | 1.137 / 3.16 | 0.479 / 1.52 | 0.351 / 1.02 | 0.285 / 1.03 | 0.365 / 1.00 |
| 2/0.5 | 0.22 | 1.241 | ss_125 | 5.50 | ff_125 | 1.241 / 5.34 | 1.082 / 5.50 | 0.407 / 2.22 | 0.242 / 1.23 | 0.232 / 1.33 | 0.240 / 1.17 |
| 2/0.5 | 0.26 | 1.252 | ss_125 | 8.81 | ff_125 | 1.252 / 8.80 | 1.120 / 8.81 | 0.484 / 3.72 | 0.267 / 1.82 | 0.299 / 2.11 | 0.252 / 1.68 |
| 2/0.5 | 0.30 | 1.319 | ss_125 | 12.24 | ss_125 | 1.319 / 12.24 | 1.211 / 12.00 | 0.633 / 6.16 | 0.400 / 3.16 | 0.462 / 3.76 | 0.374 / 2.88 |
| 4/0.5 | 0.02 | 3.920 | fs_m40 | 3.16 | fs_m40 | 2.803 / 2.51 | 2.680 / 2.42 | 2.985 / 2.53 | 3.676 / 2.99 | 3.108 / 2.58 | 3.920 / 3.16 |
| 4/0.5 | 0.06 | 2.013 | fs_m40 | 2.22 | ss_125 | 1.957 / 2.22 | 1.813 / 2.13 | 1.705 / 1.81 | 1.870 / 1.85 | 1.487 / 1.59 | 2.013 / 1.95 |
| 4/0.5 | 0.10 | 1.336 | ss_125 | 2.36 | ss_125 | 1.336 / 2.36 | 1.195 / 2.31 | 0.861 / 1.50 | 0.820 / 1.28 | 0.642 / 1.18 | 0.881 / 1.32 |
| 4/0.5 | 0.14 | 1.026 | ss_125 | 3.32 | ff_125 | 1.026 / 3.32 | 0.906 / 3.32 | 0.457 / 1.65 | 0.384 / 1.18 | 0.320 / 1.16 | 0.405 / 1.18 |
| 4/0.5 | 0.18 | 0.970 | ss_125 | 5.68 | ff_125 | 0.970 / 5.66 | 0.868 / 5.68 | 0.340 / 2.33 | 0.237 / 1.38 | 0.219 / 1.44 | 0.242 / 1.33 |
| 4/0.5 | 0.22 | 1.030 | ss_125 | 9.51 | ss_125 | 1.030 / 9.51 | 0.941 / 9.42 | 0.395 / 3.91 | 0.223 / 2.01 | 0.236 / 2.23 | 0.215 / 1.88 |
| 4/0.5 | 0.26 | 1.143 | ss_125 | 13.74 | ss_125 | 1.143 / 13.74 | 1.064 / 13.47 | 0.543 / 6.83 | 0.327 / 3.52 | 0.369 / 4.04 | 0.305 / 3.22 |
| 4/0.5 | 0.30 | 1.282 | ss_125 | 17.21 | ss_125 | 1.282 / 17.21 | 1.212 / 16.78 | 0.734 / 10.59 | 0.522 / 6.42 | 0.580 / 7.22 | 0.492 / 5.91 |
| 8/0.5 | 0.02 | 2.537 | fs_m40 | 2.78 | ss_125 | 2.040 / 2.78 | 1.943 / 2.70 | 2.008 / 2.33 | 2.346 / 2.46 | 1.977 / 2.17 | 2.537 / 2.60 |
| 8/0.5 | 0.06 | 1.322 | ss_125 | 3.08 | ss_125 | 1.322 / 3.08 | 1.216 / 3.01 | 1.010 / 1.97 | 1.041 / 1.76 | 0.856 / 1.61 | 1.128 / 1.82 |
| 8/0.5 | 0.10 | 0.952 | ss_125 | 4.38 | ss_125 | 0.952 / 4.38 | 0.860 / 4.34 | 0.515 / 2.14 | 0.472 / 1.60 | 0.404 / 1.55 | 0.503 / 1.62 |
| 8/0.5 | 0.11 | 0.912 | ss_125 | 4.94 | ss_125 | 0.912 / 4.94 | 0.824 / 4.90 | 0.449 / 2.27 | 0.400 / 1.63 | 0.347 / 1.58 | 0.424 / 1.63 |
| 8/0.5 | 0.12 | 0.888 | ss_125 | 5.61 | ss_125 | 0.888 / 5.61 | 0.804 / 5.56 | 0.400 / 2.45 | 0.344 / 1.67 | 0.304 / 1.64 | 0.363 / 1.66 |
| 8/0.5 | 0.13 | 0.878 | ss_125 | 6.41 | ss_125 | 0.878 / 6.41 | 0.796 / 6.35 | 0.365 / 2.67 | 0.302 / 1.73 | 0.272 / 1.73 | 0.316 / 1.71 |
| 8/0.5 | 0.14 | 0.878 | ss_125 | 7.34 | ss_125 | 0.878 / 7.34 | 0.798 / 7.27 | 0.343 / 2.95 | 0.271 / 1.82 | 0.249 / 1.84 | 0.281 / 1.78 |
| 8/0.5 | 0.15 | 0.887 | ss_125 | 8.40 | ss_125 | 0.887 / 8.40 | 0.809 / 8.31 | 0.332 / 3.30 | 0.247 / 1.94 | 0.232 / 1.98 | 0.255 / 1.88 |
| 8/0.5 | 0.16 | 0.902 | ss_125 | 9.57 | ss_125 | 0.902 / 9.57 | 0.826 / 9.46 | 0.332 / 3.72 | 0.232 / 2.09 | 0.222 / 2.17 | 0.236 / 2.02 |
| 8/0.5 | 0.17 | 0.922 | ss_125 | 10.84 | ss_125 | 0.922 / 10.84 | 0.848 / 10.70 | 0.342 / 4.25 | 0.222 / 2.29 | 0.219 / 2.41 | 0.224 / 2.19 |
| 8/0.5 | 0.18 | 0.947 | ss_125 | 12.18 | ss_125 | 0.947 / 12.18 | 0.874 / 12.01 | 0.360 / 4.88 | 0.220 / 2.54 | 0.222 / 2.72 | 0.219 / 2.41 |
| 8/0.5 | 0.22 | 1.074 | ss_125 | 17.65 | ss_125 | 1.074 / 17.65 | 1.007 / 17.33 | 0.493 / 8.63 | 0.283 / 4.35 | 0.311 / 4.84 | 0.267 / 4.01 |
| 8/0.5 | 0.26 | 1.229 | ss_125 | 22.24 | ss_125 | 1.229 / 22.24 | 1.167 / 21.80 | 0.683 / 13.86 | 0.457 / 8.06 | 0.503 / 8.96 | 0.430 / 7.43 |
| 8/0.5 | 0.30 | 1.395 | ss_125 | 25.47 | ss_125 | 1.395 / 25.47 | 1.338 / 24.95 | 0.896 / 19.00 | 0.692 / 13.53 | 0.747 / 14.53 | 0.662 / 12.74 |
| 12/0.5 | 0.02 | 1.904 | fs_m40 | 3.18 | ss_125 | 1.594 / 3.18 | 1.499 / 3.07 | 1.516 / 2.34 | 1.756 / 2.34 | 1.473 / 2.08 | 1.904 / 2.44 |
| 12/0.5 | 0.06 | 1.039 | ss_125 | 4.09 | ss_125 | 1.039 / 4.09 | 0.950 / 4.00 | 0.742 / 2.25 | 0.761 / 1.88 | 0.637 / 1.75 | 0.820 / 1.93 |
| 12/0.5 | 0.07 | 0.958 | ss_125 | 4.53 | ss_125 | 0.958 / 4.53 | 0.872 / 4.44 | 0.625 / 2.32 | 0.622 / 1.86 | 0.526 / 1.74 | 0.668 / 1.89 |
| 12/0.5 | 0.08 | 0.899 | ss_125 | 5.07 | ss_125 | 0.899 / 5.07 | 0.817 / 4.98 | 0.532 / 2.43 | 0.515 / 1.86 | 0.441 / 1.76 | 0.551 / 1.88 |
| 12/0.5 | 0.09 | 0.860 | ss_125 | 5.74 | ss_125 | 0.860 / 5.74 | 0.780 / 5.65 | 0.460 / 2.58 | 0.432 / 1.88 | 0.375 / 1.81 | 0.459 / 1.89 |
| 12/0.5 | 0.10 | 0.837 | ss_125 | 6.54 | ss_125 | 0.837 / 6.54 | 0.760 / 6.45 | 0.405 / 2.77 | 0.369 / 1.93 | 0.325 / 1.87 | 0.390 / 1.92 |
| 12/0.5 | 0.11 | 0.828 | ss_125 | 7.50 | ss_125 | 0.828 / 7.50 | 0.753 / 7.40 | 0.365 / 3.03 | 0.320 / 2.00 | 0.287 / 1.97 | 0.336 / 1.98 |
| 12/0.5 | 0.12 | 0.830 | ss_125 | 8.61 | ss_125 | 0.830 / 8.61 | 0.757 / 8.50 | 0.338 / 3.35 | 0.283 / 2.10 | 0.258 / 2.09 | 0.295 / 2.07 |
| 12/0.5 | 0.13 | 0.840 | ss_125 | 9.89 | ss_125 | 0.840 / 9.89 | 0.769 / 9.75 | 0.323 / 3.75 | 0.255 / 2.23 | 0.237 / 2.25 | 0.265 / 2.18 |
| 12/0.5 | 0.14 | 0.857 | ss_125 | 11.30 | ss_125 | 0.857 / 11.30 | 0.787 / 11.13 | 0.318 / 4.24 | 0.235 / 2.40 | 0.223 / 2.46 | 0.242 / 2.33 |
| 12/0.5 | 0.18 | 0.969 | ss_125 | 17.79 | ss_125 | 0.969 / 17.79 | 0.904 / 17.50 | 0.388 / 7.50 | 0.221 / 3.69 | 0.231 / 4.00 | 0.216 / 3.46 |
| 12/0.5 | 0.22 | 1.121 | ss_125 | 24.00 | ss_125 | 1.121 / 24.00 | 1.059 / 23.59 | 0.551 / 13.16 | 0.324 / 6.74 | 0.357 / 7.51 | 0.304 / 6.20 |
| 12/0.5 | 0.26 | 1.289 | ss_125 | 28.67 | ss_125 | 1.289 / 28.67 | 1.231 / 28.19 | 0.757 / 19.89 | 0.527 / 12.44 | 0.574 / 13.64 | 0.498 / 11.54 |
| 12/0.5 | 0.30 | 1.463 | ss_125 | 31.81 | ss_125 | 1.463 / 31.81 | 1.408 / 31.29 | 0.977 / 25.69 | 0.776 / 19.66 | 0.829 / 20.79 | 0.745 / 18.70 |
| 16/0.5 | 0.02 | 1.538 | fs_m40 | 3.72 | ss_125 | 1.329 / 3.72 | 1.238 / 3.58 | 1.228 / 2.47 | 1.418 / 2.36 | 1.188 / 2.11 | 1.538 / 2.45 |
| 16/0.5 | 0.06 | 0.903 | ss_125 | 5.29 | ss_125 | 0.903 / 5.29 | 0.823 / 5.16 | 0.603 / 2.60 | 0.617 / 2.08 | 0.524 / 1.94 | 0.662 / 2.11 |
| 16/0.5 | 0.07 | 0.852 | ss_125 | 5.96 | ss_125 | 0.852 / 5.96 | 0.776 / 5.84 | 0.514 / 2.74 | 0.510 / 2.09 | 0.439 / 1.98 | 0.545 / 2.11 |
| 16/0.5 | 0.08 | 0.821 | ss_125 | 6.79 | ss_125 | 0.821 / 6.79 | 0.747 / 6.66 | 0.445 / 2.93 | 0.428 / 2.13 | 0.373 / 2.03 | 0.455 / 2.14 |
| 16/0.5 | 0.09 | 0.805 | ss_125 | 7.78 | ss_125 | 0.805 / 7.78 | 0.733 / 7.65 | 0.393 / 3.17 | 0.365 / 2.19 | 0.323 / 2.11 | 0.386 / 2.19 |
| 16/0.5 | 0.10 | 0.801 | ss_125 | 8.95 | ss_125 | 0.801 / 8.95 | 0.731 / 8.81 | 0.355 / 3.47 | 0.317 / 2.28 | 0.285 / 2.23 | 0.333 / 2.26 |
| 16/0.5 | 0.11 | 0.808 | ss_125 | 10.30 | ss_125 | 0.808 / 10.30 | 0.739 / 10.14 | 0.329 / 3.86 | 0.280 / 2.40 | 0.256 / 2.37 | 0.292 / 2.36 |
| 16/0.5 | 0.12 | 0.822 | ss_125 | 11.83 | ss_125 | 0.822 / 11.83 | 0.754 / 11.65 | 0.315 / 4.34 | 0.253 / 2.56 | 0.235 / 2.56 | 0.262 / 2.50 |
| 16/0.5 | 0.13 | 0.842 | ss_125 | 13.51 | ss_125 | 0.842 / 13.51 | 0.776 / 13.31 | 0.311 / 4.93 | 0.233 / 2.76 | 0.221 / 2.81 | 0.239 / 2.68 |
| 16/0.5 | 0.14 | 0.868 | ss_125 | 15.32 | ss_125 | 0.868 / 15.32 | 0.802 / 15.08 | 0.317 / 5.66 | 0.219 / 3.02 | 0.212 / 3.11 | 0.223 / 2.90 |
| 16/0.5 | 0.18 | 1.002 | ss_125 | 22.91 | ss_125 | 1.002 / 22.91 | 0.939 / 22.55 | 0.419 / 10.29 | 0.229 / 4.92 | 0.244 / 5.36 | 0.221 / 4.58 |
| 16/0.5 | 0.22 | 1.165 | ss_125 | 29.42 | ss_125 | 1.165 / 29.42 | 1.105 / 28.98 | 0.599 / 17.55 | 0.360 / 9.26 | 0.397 / 10.29 | 0.337 / 8.49 |
| 16/0.5 | 0.26 | 1.339 | ss_125 | 34.00 | ss_125 | 1.339 / 34.00 | 1.282 / 33.51 | 0.812 / 25.24 | 0.580 / 16.69 | 0.628 / 18.10 | 0.550 / 15.57 |
| 16/0.5 | 0.30 | 1.516 | ss_125 | 37.09 | ss_125 | 1.516 / 37.09 | 1.462 / 36.57 | 1.036 / 31.31 | 0.836 / 25.09 | 0.889 / 26.29 | 0.806 / 24.03 |
| 1.5/0.75 | 0.02 | 6.121 | fs_m40 | 4.45 | fs_m40 | 4.022 / 2.96 | 3.857 / 2.85 | 4.598 / 3.37 | 5.930 / 4.32 | 5.286 / 3.86 | 6.121 / 4.45 |
| 1.5/0.75 | 0.06 | 3.881 | fs_m40 | 2.92 | fs_m40 | 3.200 / 2.46 | 3.013 / 2.35 | 3.180 / 2.44 | 3.769 / 2.84 | 3.236 / 2.47 | 3.881 / 2.92 |
| 1.5/0.75 | 0.10 | 2.588 | ss_125 | 2.20 | ss_125 | 2.588 / 2.20 | 2.367 / 2.10 | 2.021 / 1.76 | 2.094 / 1.76 | 1.687 / 1.50 | 2.150 / 1.80 |
| 1.5/0.75 | 0.14 | 2.193 | ss_125 | 2.34 | ss_125 | 2.193 / 2.34 | 1.930 / 2.28 | 1.158 / 1.44 | 0.985 / 1.16 | 0.766 / 1.05 | 1.004 / 1.16 |
| 1.5/0.75 | 0.18 | 1.974 | ss_125 | 3.38 | ff_125 | 1.974 / 3.33 | 1.680 / 3.38 | 0.688 / 1.65 | 0.470 / 1.08 | 0.385 / 1.09 | 0.471 / 1.05 |
| 1.5/0.75 | 0.22 | 1.823 | ss_125 | 5.99 | ff_125 | 1.823 / 5.84 | 1.538 / 5.99 | 0.549 / 2.57 | 0.302 / 1.40 | 0.280 / 1.50 | 0.295 / 1.33 |
| 1.5/0.75 | 0.26 | 1.720 | ss_125 | 9.69 | ff_125 | 1.720 / 9.69 | 1.474 / 9.69 | 0.585 / 4.41 | 0.309 / 2.18 | 0.321 / 2.42 | 0.293 / 2.04 |
| 1.5/0.75 | 0.30 | 1.681 | ss_125 | 13.44 | ss_125 | 1.681 / 13.44 | 1.477 / 13.13 | 0.701 / 7.02 | 0.424 / 3.72 | 0.459 / 4.14 | 0.402 / 3.46 |
| 3/0.75 | 0.02 | 4.159 | fs_m40 | 3.23 | fs_m40 | 2.935 / 2.52 | 2.882 / 2.46 | 3.244 / 2.61 | 3.992 / 3.11 | 3.617 / 2.83 | 4.159 / 3.23 |
| 3/0.75 | 0.06 | 2.229 | fs_m40 | 2.24 | ss_125 | 2.158 / 2.24 | 2.068 / 2.17 | 1.958 / 1.85 | 2.136 / 1.91 | 1.854 / 1.70 | 2.229 / 1.97 |
| 3/0.75 | 0.10 | 1.594 | ss_125 | 2.40 | ss_125 | 1.594 / 2.40 | 1.470 / 2.32 | 1.040 / 1.49 | 0.965 / 1.25 | 0.815 / 1.15 | 1.004 / 1.27 |
| 3/0.75 | 0.14 | 1.294 | ss_125 | 3.42 | ss_125 | 1.294 / 3.42 | 1.149 / 3.34 | 0.551 / 1.67 | 0.438 / 1.15 | 0.380 / 1.13 | 0.450 / 1.13 |
| 3/0.75 | 0.18 | 1.203 | ss_125 | 5.95 | ss_125 | 1.203 / 5.95 | 1.057 / 5.80 | 0.392 / 2.54 | 0.256 / 1.48 | 0.238 / 1.53 | 0.258 / 1.42 |
| 3/0.75 | 0.22 | 1.212 | ss_125 | 10.06 | ss_125 | 1.212 / 10.06 | 1.078 / 9.74 | 0.426 / 4.40 | 0.234 / 2.34 | 0.238 / 2.50 | 0.226 / 2.21 |
| 3/0.75 | 0.26 | 1.276 | ss_125 | 14.51 | ss_125 | 1.276 / 14.51 | 1.157 / 14.01 | 0.556 / 7.52 | 0.330 / 4.13 | 0.351 / 4.45 | 0.313 / 3.87 |
| 3/0.75 | 0.30 | 1.377 | ss_125 | 18.11 | ss_125 | 1.377 / 18.11 | 1.271 / 17.50 | 0.730 / 11.35 | 0.511 / 7.21 | 0.543 / 7.68 | 0.489 / 6.81 |
| 6/0.75 | 0.02 | 2.427 | fs_m40 | 2.60 | ss_125 | 1.996 / 2.60 | 1.956 / 2.51 | 2.000 / 2.14 | 2.314 / 2.26 | 2.105 / 2.07 | 2.427 / 2.34 |
| 6/0.75 | 0.06 | 1.365 | ss_125 | 2.96 | ss_125 | 1.365 / 2.96 | 1.293 / 2.83 | 1.043 / 1.81 | 1.048 / 1.57 | 0.930 / 1.46 | 1.098 / 1.60 |
| 6/0.75 | 0.10 | 1.013 | ss_125 | 4.35 | ss_125 | 1.013 / 4.35 | 0.922 / 4.15 | 0.527 / 2.06 | 0.465 / 1.47 | 0.418 / 1.42 | 0.482 / 1.46 |
| 6/0.75 | 0.14 | 0.929 | ss_125 | 7.43 | ss_125 | 0.929 / 7.43 | 0.831 / 7.09 | 0.338 / 3.10 | 0.256 / 1.85 | 0.239 / 1.86 | 0.260 / 1.79 |
| 6/0.75 | 0.18 | 0.981 | ss_125 | 12.46 | ss_125 | 0.981 / 12.46 | 0.884 / 11.93 | 0.345 / 5.37 | 0.204 / 2.90 | 0.203 / 3.00 | 0.201 / 2.74 |
| 6/0.75 | 0.22 | 1.090 | ss_125 | 18.23 | ss_125 | 1.090 / 18.23 | 0.999 / 17.55 | 0.469 / 9.43 | 0.267 / 5.17 | 0.279 / 5.44 | 0.253 / 4.85 |
| 6/0.75 | 0.26 | 1.229 | ss_125 | 23.16 | ss_125 | 1.229 / 23.16 | 1.143 / 22.45 | 0.649 / 14.88 | 0.435 / 9.34 | 0.456 / 9.79 | 0.414 / 8.80 |
| 6/0.75 | 0.30 | 1.383 | ss_125 | 26.74 | ss_125 | 1.383 / 26.74 | 1.302 / 26.04 | 0.855 / 20.23 | 0.662 / 15.08 | 0.689 / 15.55 | 0.639 / 14.44 |
| 12/0.75 | 0.02 | 1.430 | fs_m40 | 3.64 | ss_125 | 1.343 / 3.64 | 1.301 / 3.44 | 1.230 / 2.28 | 1.357 / 2.10 | 1.238 / 1.92 | 1.430 / 2.15 |
| 12/0.75 | 0.06 | 0.920 | ss_125 | 5.36 | ss_125 | 0.920 / 5.36 | 0.855 / 5.04 | 0.602 / 2.52 | 0.586 / 1.90 | 0.534 / 1.79 | 0.613 / 1.90 |
| 12/0.75 | 0.07 | 0.864 | ss_125 | 6.08 | ss_125 | 0.864 / 6.08 | 0.795 / 5.73 | 0.509 / 2.70 | 0.482 / 1.94 | 0.441 / 1.84 | 0.502 / 1.93 |
| 12/0.75 | 0.08 | 0.827 | ss_125 | 6.96 | ss_125 | 0.827 / 6.96 | 0.755 / 6.56 | 0.436 / 2.95 | 0.401 / 2.02 | 0.370 / 1.93 | 0.417 / 1.99 |
| 12/0.75 | 0.09 | 0.805 | ss_125 | 7.99 | ss_125 | 0.805 / 7.99 | 0.730 / 7.54 | 0.381 / 3.26 | 0.340 / 2.13 | 0.316 / 2.06 | 0.351 / 2.09 |
| 12/0.75 | 0.10 | 0.798 | ss_125 | 9.20 | ss_125 | 0.798 / 9.20 | 0.720 / 8.69 | 0.340 / 3.65 | 0.293 / 2.28 | 0.274 / 2.22 | 0.301 / 2.22 |
| 12/0.75 | 0.11 | 0.801 | ss_125 | 10.60 | ss_125 | 0.801 / 10.60 | 0.721 / 10.02 | 0.311 / 4.14 | 0.257 / 2.47 | 0.243 / 2.43 | 0.263 / 2.40 |
| 12/0.75 | 0.12 | 0.812 | ss_125 | 12.16 | ss_125 | 0.812 / 12.16 | 0.731 / 11.53 | 0.295 / 4.74 | 0.230 / 2.71 | 0.220 / 2.69 | 0.235 / 2.62 |
| 12/0.75 | 0.13 | 0.830 | ss_125 | 13.89 | ss_125 | 0.830 / 13.89 | 0.748 / 13.18 | 0.288 / 5.46 | 0.211 / 3.02 | 0.203 / 3.02 | 0.214 / 2.90 |
| 12/0.75 | 0.14 | 0.852 | ss_125 | 15.74 | ss_125 | 0.852 / 15.74 | 0.770 / 14.98 | 0.292 / 6.33 | 0.198 / 3.40 | 0.193 / 3.43 | 0.199 / 3.24 |
| 12/0.75 | 0.18 | 0.976 | ss_125 | 23.67 | ss_125 | 0.976 / 23.67 | 0.894 / 22.78 | 0.385 / 11.49 | 0.211 / 5.99 | 0.216 / 6.20 | 0.203 / 5.62 |
| 12/0.75 | 0.22 | 1.131 | ss_125 | 30.66 | ss_125 | 1.131 / 30.66 | 1.051 / 29.81 | 0.558 / 19.12 | 0.341 / 11.20 | 0.355 / 11.66 | 0.322 / 10.51 |
| 12/0.75 | 0.26 | 1.299 | ss_125 | 35.76 | ss_125 | 1.299 / 35.76 | 1.222 / 35.00 | 0.766 / 27.10 | 0.555 / 19.23 | 0.576 / 19.82 | 0.532 / 18.31 |
| 12/0.75 | 0.30 | 1.472 | ss_125 | 39.34 | ss_125 | 1.472 / 39.34 | 1.399 / 38.64 | 0.985 / 33.48 | 0.806 / 27.83 | 0.830 / 28.30 | 0.783 / 26.99 |
| 1/1 | 0.02 | 8.182 | fs_m40 | 5.86 | fs_m40 | 5.333 / 3.78 | 5.076 / 3.60 | 6.207 / 4.44 | 8.032 / 5.75 | 7.271 / 5.21 | 8.182 / 5.86 |
| 1/1 | 0.06 | 5.698 | fs_m40 | 4.12 | fs_m40 | 4.484 / 3.17 | 4.207 / 3.00 | 4.663 / 3.37 | 5.638 / 4.07 | 4.999 / 3.63 | 5.698 / 4.12 |
| 1/1 | 0.10 | 3.922 | ss_125 | 2.79 | ss_125 | 3.922 / 2.79 | 3.603 / 2.62 | 3.403 / 2.55 | 3.725 / 2.78 | 3.151 / 2.39 | 3.724 / 2.78 |
| 1/1 | 0.14 | 3.646 | ss_125 | 2.68 | ss_125 | 3.646 / 2.68 | 3.254 / 2.54 | 2.335 / 1.96 | 2.150 / 1.79 | 1.691 / 1.52 | 2.113 / 1.76 |
| 1/1 | 0.18 | 3.569 | ss_125 | 3.08 | ss_125 | 3.569 / 3.08 | 3.061 / 3.05 | 1.519 / 1.77 | 1.073 / 1.29 | 0.820 / 1.21 | 1.033 / 1.25 |
| 1/1 | 0.22 | 3.444 | ss_125 | 4.75 | ff_125 | 3.444 / 4.49 | 2.828 / 4.75 | 1.065 / 2.36 | 0.576 / 1.41 | 0.476 / 1.51 | 0.545 / 1.35 |
| 1/1 | 0.26 | 3.156 | ss_125 | 8.04 | ff_125 | 3.156 / 7.46 | 2.534 / 8.04 | 0.905 / 4.07 | 0.441 / 2.13 | 0.414 / 2.36 | 0.412 / 2.01 |
| 1/1 | 0.30 | 2.831 | ss_125 | 12.04 | ff_125 | 2.831 / 11.53 | 2.287 / 12.04 | 0.901 / 6.71 | 0.480 / 3.52 | 0.490 / 3.88 | 0.452 / 3.29 |
| 2/1 | 0.02 | 5.232 | fs_m40 | 3.90 | fs_m40 | 3.541 / 2.79 | 3.523 / 2.77 | 4.078 / 3.10 | 5.046 / 3.77 | 4.752 / 3.55 | 5.232 / 3.90 |
| 2/1 | 0.06 | 3.143 | fs_m40 | 2.50 | fs_m40 | 2.800 / 2.45 | 2.727 / 2.39 | 2.726 / 2.25 | 3.038 / 2.42 | 2.778 / 2.24 | 3.143 / 2.50 |
| 2/1 | 0.10 | 2.279 | ss_125 | 2.44 | ss_125 | 2.279 / 2.44 | 2.142 / 2.36 | 1.646 / 1.71 | 1.552 / 1.52 | 1.363 / 1.39 | 1.598 / 1.54 |
| 2/1 | 0.14 | 1.983 | ss_125 | 3.08 | ss_125 | 1.983 / 3.08 | 1.783 / 2.98 | 0.918 / 1.65 | 0.702 / 1.19 | 0.611 / 1.15 | 0.716 / 1.17 |
| 2/1 | 0.18 | 1.828 | ss_125 | 4.99 | ss_125 | 1.828 / 4.99 | 1.593 / 4.87 | 0.587 / 2.32 | 0.362 / 1.42 | 0.329 / 1.45 | 0.362 / 1.36 |
| 2/1 | 0.22 | 1.718 | ss_125 | 8.66 | ss_125 | 1.718 / 8.66 | 1.491 / 8.44 | 0.531 / 3.97 | 0.276 / 2.18 | 0.270 / 2.28 | 0.269 / 2.07 |
| 2/1 | 0.26 | 1.659 | ss_125 | 13.20 | ss_125 | 1.659 / 13.20 | 1.457 / 12.78 | 0.606 / 6.75 | 0.332 / 3.71 | 0.341 / 3.90 | 0.317 / 3.49 |
| 2/1 | 0.30 | 1.658 | ss_125 | 17.10 | ss_125 | 1.658 / 17.10 | 1.484 / 16.49 | 0.741 / 10.22 | 0.478 / 6.29 | 0.498 / 6.58 | 0.459 / 5.96 |
| 4/1 | 0.02 | 3.290 | fs_m40 | 2.77 | fs_m40 | 2.476 / 2.62 | 2.497 / 2.58 | 2.673 / 2.42 | 3.154 / 2.67 | 3.009 / 2.54 | 3.290 / 2.77 |
| 4/1 | 0.06 | 1.809 | ss_125 | 2.74 | ss_125 | 1.809 / 2.74 | 1.771 / 2.64 | 1.532 / 1.88 | 1.568 / 1.72 | 1.456 / 1.62 | 1.633 / 1.76 |
| 4/1 | 0.10 | 1.372 | ss_125 | 3.64 | ss_125 | 1.372 / 3.64 | 1.281 / 3.45 | 0.790 / 1.89 | 0.687 / 1.40 | 0.632 / 1.35 | 0.711 / 1.39 |
| 4/1 | 0.14 | 1.190 | ss_125 | 5.92 | ss_125 | 1.190 / 5.92 | 1.067 / 5.60 | 0.451 / 2.67 | 0.335 / 1.67 | 0.316 / 1.66 | 0.342 / 1.62 |
| 4/1 | 0.18 | 1.164 | ss_125 | 10.13 | ss_125 | 1.164 / 10.13 | 1.035 / 9.59 | 0.381 / 4.53 | 0.228 / 2.57 | 0.223 / 2.62 | 0.227 / 2.46 |
| 4/1 | 0.22 | 1.210 | ss_125 | 15.59 | ss_125 | 1.210 / 15.59 | 1.088 / 14.85 | 0.461 / 7.89 | 0.253 / 4.48 | 0.257 / 4.60 | 0.244 / 4.24 |
| 4/1 | 0.26 | 1.300 | ss_125 | 20.66 | ss_125 | 1.300 / 20.66 | 1.186 / 19.85 | 0.612 / 12.66 | 0.387 / 7.90 | 0.398 / 8.11 | 0.371 / 7.51 |
| 4/1 | 0.30 | 1.417 | ss_125 | 24.51 | ss_125 | 1.417 / 24.51 | 1.312 / 23.72 | 0.797 / 17.67 | 0.590 / 12.82 | 0.605 / 13.05 | 0.571 / 12.32 |
| 8/1 | 0.02 | 1.748 | fs_m40 | 3.21 | ss_125 | 1.596 / 3.21 | 1.596 / 3.04 | 1.533 / 2.18 | 1.671 / 2.05 | 1.602 / 1.93 | 1.748 / 2.10 |
| 8/1 | 0.06 | 1.110 | ss_125 | 4.42 | ss_125 | 1.110 / 4.42 | 1.065 / 4.11 | 0.776 / 2.24 | 0.730 / 1.71 | 0.692 / 1.62 | 0.760 / 1.71 |
| 8/1 | 0.07 | 1.031 | ss_125 | 4.95 | ss_125 | 1.031 / 4.95 | 0.976 / 4.59 | 0.651 / 2.37 | 0.593 / 1.73 | 0.562 / 1.65 | 0.616 / 1.72 |
| 8/1 | 0.08 | 0.970 | ss_125 | 5.60 | ss_125 | 0.970 / 5.60 | 0.905 / 5.19 | 0.549 / 2.57 | 0.486 / 1.79 | 0.461 / 1.71 | 0.503 / 1.76 |
| 8/1 | 0.09 | 0.926 | ss_125 | 6.39 | ss_125 | 0.926 / 6.39 | 0.853 / 5.91 | 0.469 / 2.82 | 0.402 / 1.88 | 0.383 / 1.81 | 0.415 / 1.85 |
| 8/1 | 0.10 | 0.899 | ss_125 | 7.31 | ss_125 | 0.899 / 7.31 | 0.818 / 6.78 | 0.406 / 3.15 | 0.338 / 2.02 | 0.323 / 1.96 | 0.348 / 1.97 |
| 8/1 | 0.11 | 0.885 | ss_125 | 8.39 | ss_125 | 0.885 / 8.39 | 0.798 / 7.79 | 0.360 / 3.56 | 0.289 / 2.20 | 0.278 / 2.14 | 0.296 / 2.13 |
| 8/1 | 0.12 | 0.882 | ss_125 | 9.64 | ss_125 | 0.882 / 9.64 | 0.791 / 8.95 | 0.327 / 4.06 | 0.252 / 2.43 | 0.244 / 2.38 | 0.258 / 2.34 |
| 8/1 | 0.13 | 0.887 | ss_125 | 11.04 | ss_125 | 0.887 / 11.04 | 0.793 / 10.28 | 0.307 / 4.67 | 0.225 / 2.72 | 0.218 / 2.68 | 0.228 / 2.61 |
| 8/1 | 0.14 | 0.899 | ss_125 | 12.60 | ss_125 | 0.899 / 12.60 | 0.802 / 11.75 | 0.298 / 5.40 | 0.206 / 3.07 | 0.201 / 3.04 | 0.208 / 2.93 |
| 8/1 | 0.18 | 0.988 | ss_125 | 19.80 | ss_125 | 0.988 / 19.80 | 0.889 / 18.72 | 0.354 / 9.70 | 0.194 / 5.42 | 0.194 / 5.44 | 0.189 / 5.12 |
| 8/1 | 0.22 | 1.117 | ss_125 | 26.89 | ss_125 | 1.117 / 26.89 | 1.019 / 25.80 | 0.502 / 16.27 | 0.296 / 9.91 | 0.300 / 10.01 | 0.281 / 9.37 |
| 8/1 | 0.26 | 1.266 | ss_125 | 32.45 | ss_125 | 1.266 / 32.45 | 1.172 / 31.49 | 0.694 / 23.73 | 0.489 / 16.86 | 0.496 / 17.00 | 0.469 / 16.12 |
| 8/1 | 0.30 | 1.425 | ss_125 | 36.44 | ss_125 | 1.425 / 36.44 | 1.336 / 35.59 | 0.905 / 30.19 | 0.727 / 24.80 | 0.736 / 24.89 | 0.707 / 24.06 |
| 16/1 | 0.02 | 1.084 | ss_125 | 5.53 | ss_125 | 1.084 / 5.53 | 1.064 / 5.08 | 0.947 / 2.85 | 1.004 / 2.34 | 0.966 / 2.17 | 1.049 / 2.36 |
| 16/1 | 0.03 | 0.982 | ss_125 | 6.18 | ss_125 | 0.982 / 6.18 | 0.953 / 5.67 | 0.789 / 2.98 | 0.811 / 2.32 | 0.779 / 2.16 | 0.846 / 2.33 |
| 16/1 | 0.04 | 0.900 | ss_125 | 6.98 | ss_125 | 0.900 / 6.98 | 0.862 / 6.39 | 0.658 / 3.17 | 0.656 / 2.35 | 0.630 / 2.20 | 0.683 / 2.35 |
| 16/1 | 0.05 | 0.837 | ss_125 | 7.94 | ss_125 | 0.837 / 7.94 | 0.790 / 7.27 | 0.552 / 3.43 | 0.534 / 2.43 | 0.514 / 2.28 | 0.555 / 2.41 |
| 16/1 | 0.06 | 0.793 | ss_125 | 9.10 | ss_125 | 0.793 / 9.10 | 0.737 / 8.33 | 0.466 / 3.77 | 0.440 / 2.55 | 0.423 / 2.41 | 0.455 / 2.52 |
| 16/1 | 0.07 | 0.766 | ss_125 | 10.46 | ss_125 | 0.766 / 10.46 | 0.703 / 9.59 | 0.400 / 4.21 | 0.367 / 2.73 | 0.354 / 2.59 | 0.378 / 2.68 |
| 16/1 | 0.08 | 0.754 | ss_125 | 12.04 | ss_125 | 0.754 / 12.04 | 0.685 / 11.06 | 0.349 / 4.76 | 0.311 / 2.95 | 0.301 / 2.83 | 0.319 / 2.88 |
| 16/1 | 0.09 | 0.755 | ss_125 | 13.83 | ss_125 | 0.755 / 13.83 | 0.679 / 12.75 | 0.312 / 5.43 | 0.268 / 3.24 | 0.260 / 3.12 | 0.274 / 3.15 |
| 16/1 | 0.10 | 0.764 | ss_125 | 15.85 | ss_125 | 0.764 / 15.85 | 0.685 / 14.65 | 0.287 / 6.24 | 0.235 / 3.60 | 0.229 / 3.49 | 0.240 / 3.48 |
| 16/1 | 0.14 | 0.860 | ss_125 | 25.48 | ss_125 | 0.860 / 25.48 | 0.772 / 23.99 | 0.289 / 11.39 | 0.178 / 6.08 | 0.176 / 6.01 | 0.177 / 5.77 |
| 16/1 | 0.18 | 1.004 | ss_125 | 35.28 | ss_125 | 1.004 / 35.28 | 0.914 / 33.86 | 0.413 / 20.02 | 0.225 / 11.29 | 0.226 / 11.30 | 0.215 / 10.64 |
| 16/1 | 0.22 | 1.168 | ss_125 | 42.97 | ss_125 | 1.168 / 42.97 | 1.080 / 41.81 | 0.600 / 30.60 | 0.386 / 20.27 | 0.389 / 20.35 | 0.367 / 19.26 |
| 16/1 | 0.26 | 1.341 | ss_125 | 48.38 | ss_125 | 1.341 / 48.38 | 1.255 / 47.44 | 0.814 / 39.99 | 0.616 / 31.56 | 0.621 / 31.63 | 0.595 / 30.48 |
| 16/1 | 0.30 | 1.515 | ss_125 | 52.59 | ss_125 | 1.515 / 52.59 | 1.433 / 51.71 | 1.035 / 46.79 | 0.872 / 41.58 | 0.878 / 41.58 | 0.851 / 40.73 |
| 40/1 | 0.01 | 0.746 | ss_125 | 11.94 | ss_125 | 0.746 / 11.94 | 0.707 / 10.84 | 0.583 / 5.01 | 0.630 / 3.72 | 0.610 / 3.39 | 0.655 / 3.72 |
| 40/1 | 0.02 | 0.703 | ss_125 | 13.65 | ss_125 | 0.703 / 13.65 | 0.657 / 12.41 | 0.489 / 5.45 | 0.514 / 3.87 | 0.497 / 3.54 | 0.533 / 3.85 |
| 40/1 | 0.03 | 0.679 | ss_125 | 15.66 | ss_125 | 0.679 / 15.66 | 0.625 / 14.27 | 0.415 / 6.01 | 0.423 / 4.07 | 0.410 / 3.76 | 0.438 / 4.03 |
| 40/1 | 0.04 | 0.670 | ss_125 | 18.00 | ss_125 | 0.670 / 18.00 | 0.609 / 16.45 | 0.357 / 6.70 | 0.353 / 4.34 | 0.343 / 4.04 | 0.364 / 4.28 |
| 40/1 | 0.05 | 0.673 | ss_125 | 20.65 | ss_125 | 0.673 / 20.65 | 0.606 / 18.95 | 0.313 / 7.55 | 0.300 / 4.68 | 0.292 / 4.39 | 0.308 / 4.59 |
| 40/1 | 0.06 | 0.685 | ss_125 | 23.62 | ss_125 | 0.685 / 23.62 | 0.615 / 21.76 | 0.282 / 8.60 | 0.259 / 5.11 | 0.253 / 4.83 | 0.265 / 4.98 |
| 40/1 | 0.10 | 0.796 | ss_125 | 37.43 | ss_125 | 0.796 / 37.43 | 0.715 / 35.32 | 0.257 / 15.42 | 0.176 / 8.02 | 0.174 / 7.81 | 0.177 / 7.67 |
| 40/1 | 0.14 | 0.955 | ss_125 | 50.54 | ss_125 | 0.955 / 50.54 | 0.870 / 48.78 | 0.365 / 27.57 | 0.189 / 14.44 | 0.189 / 14.35 | 0.182 / 13.61 |
| 40/1 | 0.18 | 1.133 | ss_125 | 59.99 | ss_125 | 1.133 / 59.99 | 1.048 / 58.72 | 0.550 / 42.70 | 0.321 / 26.54 | 0.322 / 26.61 | 0.304 / 25.10 |
| 40/1 | 0.22 | 1.317 | ss_125 | 66.37 | ss_125 | 1.317 / 66.37 | 1.234 / 65.40 | 0.768 / 55.38 | 0.543 / 42.56 | 0.545 / 42.69 | 0.522 / 40.97 |
| 40/1 | 0.26 | 1.499 | ss_125 | 71.67 | ss_125 | 1.499 / 71.67 | 1.420 / 70.69 | 0.994 / 63.90 | 0.801 / 56.30 | 0.805 / 56.38 | 0.780 / 55.12 |
| 40/1 | 0.30 | 1.678 | ss_125 | 78.40 | ss_125 | 1.678 / 78.40 | 1.602 / 77.05 | 1.220 / 69.58 | 1.067 / 65.38 | 1.073 / 65.39 | 1.048 / 64.61 |

### 4.3 Estimated slope against the flatness allowed

The table below gives, for each ceiling on the worst flatness at the scan corners, the scan point with the least worst slope estimate. The last row has no ceiling.

| Flatness ceiling (%) | Cascode W/L (um) | Shift (V) | Worst slope estimate (%) | Corner | Worst flatness (%) | Corner |
|---|---|---|---|---|---|---|
| 0.8 | 16/1 | 0.06 | 9.10 | ss_125 | 0.793 | ss_125 |
| 0.85 | 12/0.5 | 0.10 | 6.54 | ss_125 | 0.837 | ss_125 |
| 0.9 | 12/0.5 | 0.08 | 5.07 | ss_125 | 0.899 | ss_125 |
| 0.95 | 8/0.5 | 0.11 | 4.94 | ss_125 | 0.912 | ss_125 |
| 1 | 8/0.5 | 0.10 | 4.38 | ss_125 | 0.952 | ss_125 |
| inf | 1/0.5 | 0.14 | 2.01 | ss_125 | 2.482 | ss_125 |

### 4.4 Benches at the telling corners

The table below gives the ramp and flatness benches at the telling corners for the three best sizes and for the point of least estimate. The ramp runs were made again with the changed ramp bench and read as before. The steady ramps of these points take 26.8 ns to 29.4 ns from 0.95 V to 0.45 V, and none of them misses its 34 ns release.

| Point | Corner | ramp.repeat_err_mv | ramp.zero_err_mv | ramp.slope_change_pct | ramp.icap_ua | ramp.steady_ns | flatness.ramp_change_pct | flatness.rout_mohm | flatness.iramp_ua |
|---|---|---|---|---|---|---|---|---|---|
| 12/0.5 at 0.08 V | ss_125 | 0.017 | -7.110 | 5.052 | 1.815 | 27.528 | 0.899 | 72.657 | 1.926 |
| 12/0.5 at 0.08 V | ff_125 | 0.020 | -7.342 | 4.899 | 1.827 | 27.351 | 0.817 | 78.927 | 1.935 |
| 12/0.5 at 0.08 V | tt_27 | 0.016 | -7.265 | 2.448 | 1.809 | 27.621 | 0.532 | 82.599 | 1.916 |
| 12/0.5 at 0.08 V | ss_m40 | 0.015 | -7.439 | 1.951 | 1.786 | 27.973 | 0.515 | 79.344 | 1.895 |
| 12/0.5 at 0.08 V | sf_m40 | 0.016 | -7.636 | 1.803 | 1.806 | 27.658 | 0.441 | 92.850 | 1.908 |
| 8/0.5 at 0.12 V | ss_125 | 0.017 | -7.187 | 5.290 | 1.858 | 26.913 | 0.888 | 96.712 | 1.937 |
| 8/0.5 at 0.12 V | ff_125 | 0.014 | -7.412 | 5.231 | 1.868 | 26.767 | 0.804 | 105.411 | 1.945 |
| 8/0.5 at 0.12 V | tt_27 | 0.015 | -7.416 | 2.332 | 1.853 | 26.969 | 0.400 | 120.870 | 1.929 |
| 8/0.5 at 0.12 V | ss_m40 | 0.014 | -7.667 | 1.592 | 1.833 | 27.262 | 0.344 | 122.001 | 1.911 |
| 8/0.5 at 0.12 V | sf_m40 | 0.011 | -7.859 | 1.539 | 1.850 | 27.016 | 0.304 | 139.082 | 1.922 |
| 16/0.5 at 0.07 V | ss_125 | 0.017 | -7.261 | 5.896 | 1.791 | 27.893 | 0.852 | 78.472 | 1.930 |
| 16/0.5 at 0.07 V | ff_125 | 0.019 | -7.469 | 5.720 | 1.804 | 27.706 | 0.776 | 84.890 | 1.938 |
| 16/0.5 at 0.07 V | tt_27 | 0.017 | -7.386 | 2.699 | 1.783 | 28.013 | 0.514 | 85.179 | 1.918 |
| 16/0.5 at 0.07 V | ss_m40 | 0.017 | -7.535 | 2.206 | 1.759 | 28.396 | 0.510 | 79.872 | 1.895 |
| 16/0.5 at 0.07 V | sf_m40 | 0.017 | -7.724 | 2.013 | 1.781 | 28.047 | 0.439 | 92.966 | 1.908 |
| 1/0.5 at 0.14 V | ss_125 | 0.003 | -4.387 | 2.787 | 1.700 | 29.364 | 2.482 | 25.497 | 1.726 |
| 1/0.5 at 0.14 V | ff_125 | 0.005 | -5.037 | 2.618 | 1.767 | 28.267 | 2.129 | 30.325 | 1.793 |
| 1/0.5 at 0.14 V | tt_27 | 0.004 | -5.083 | 1.988 | 1.768 | 28.245 | 1.536 | 31.807 | 1.794 |
| 1/0.5 at 0.14 V | ss_m40 | 0.005 | -5.030 | 1.875 | 1.741 | 28.680 | 1.561 | 28.788 | 1.768 |
| 1/0.5 at 0.14 V | sf_m40 | 0.007 | -5.903 | 1.506 | 1.810 | 27.592 | 1.020 | 43.757 | 1.836 |

The table below compares the slope estimate with the ramp bench's figure.

| Point | Corner | Estimate (%) | Bench (%) |
|---|---|---|---|
| 12/0.5 at 0.08 V | ss_125 | 5.07 | 5.05 |
| 12/0.5 at 0.08 V | ff_125 | 4.98 | 4.90 |
| 12/0.5 at 0.08 V | tt_27 | 2.43 | 2.45 |
| 12/0.5 at 0.08 V | ss_m40 | 1.86 | 1.95 |
| 12/0.5 at 0.08 V | sf_m40 | 1.76 | 1.80 |
| 8/0.5 at 0.12 V | ss_125 | 5.61 | 5.29 |
| 8/0.5 at 0.12 V | ff_125 | 5.56 | 5.23 |
| 8/0.5 at 0.12 V | tt_27 | 2.45 | 2.33 |
| 8/0.5 at 0.12 V | ss_m40 | 1.67 | 1.59 |
| 8/0.5 at 0.12 V | sf_m40 | 1.64 | 1.54 |
| 16/0.5 at 0.07 V | ss_125 | 5.96 | 5.90 |
| 16/0.5 at 0.07 V | ff_125 | 5.84 | 5.72 |
| 16/0.5 at 0.07 V | tt_27 | 2.74 | 2.70 |
| 16/0.5 at 0.07 V | ss_m40 | 2.09 | 2.21 |
| 16/0.5 at 0.07 V | sf_m40 | 1.98 | 2.01 |
| 1/0.5 at 0.14 V | ss_125 | 2.01 | 2.79 |
| 1/0.5 at 0.14 V | ff_125 | 1.95 | 2.62 |
| 1/0.5 at 0.14 V | tt_27 | 1.47 | 1.99 |
| 1/0.5 at 0.14 V | ss_m40 | 1.40 | 1.87 |
| 1/0.5 at 0.14 V | sf_m40 | 1.12 | 1.51 |

### 4.5 Headroom at ss_125

The table below gives the operating point at ss_125 at the bottom of the ramp for the points of section 4.4. V_dsat is the model's, C_port the ramp port's capacitance at 50 MHz.

| Cascode W/L (um) | Shift (V) | V_cap (V) | V_x (V) | Sink V_dsat (V) | V_x - V_dsat (V) | Cascode V_DS (V) | Cascode V_dsat (V) | Cascode V_GS - V_th (V) | C_port (fF) |
|---|---|---|---|---|---|---|---|---|---|
| 12/0.5 at 0.08 V | 0.08 | 0.30 | 0.238 | 0.223 | 0.014 | 0.062 | 0.069 | -0.037 | 37.2 |
| 12/0.5 at 0.08 V | 0.08 | 0.35 | 0.244 | 0.223 | 0.021 | 0.106 | 0.068 | -0.045 | 16.2 |
| 12/0.5 at 0.08 V | 0.08 | 0.40 | 0.246 | 0.223 | 0.023 | 0.154 | 0.068 | -0.047 | 9.5 |
| 8/0.5 at 0.12 V | 0.12 | 0.30 | 0.248 | 0.223 | 0.024 | 0.052 | 0.076 | -0.010 | 40.3 |
| 8/0.5 at 0.12 V | 0.12 | 0.35 | 0.258 | 0.223 | 0.034 | 0.092 | 0.073 | -0.021 | 16.6 |
| 8/0.5 at 0.12 V | 0.12 | 0.40 | 0.261 | 0.223 | 0.037 | 0.139 | 0.072 | -0.025 | 8.4 |
| 16/0.5 at 0.07 V | 0.07 | 0.30 | 0.241 | 0.223 | 0.018 | 0.059 | 0.067 | -0.052 | 45.7 |
| 16/0.5 at 0.07 V | 0.07 | 0.35 | 0.248 | 0.223 | 0.025 | 0.102 | 0.066 | -0.059 | 20.3 |
| 16/0.5 at 0.07 V | 0.07 | 0.40 | 0.250 | 0.223 | 0.027 | 0.150 | 0.065 | -0.062 | 11.9 |
| 1/0.5 at 0.14 V | 0.14 | 0.30 | 0.158 | 0.223 | -0.065 | 0.142 | 0.134 | 0.097 | 4.6 |
| 1/0.5 at 0.14 V | 0.14 | 0.35 | 0.161 | 0.223 | -0.062 | 0.189 | 0.132 | 0.093 | 2.1 |
| 1/0.5 at 0.14 V | 0.14 | 0.40 | 0.162 | 0.223 | -0.061 | 0.238 | 0.131 | 0.092 | 1.3 |

### 4.6 Cascode line capacitors

The table below gives the ramp bench at ss_125 and tt_27 for 4 to 40 fingers on the ramp cascode line. The ladder's best slope is 5.052 % at 40 fingers, and 20 fingers is the least count within 0.05 point of it. These runs were made again with the changed ramp bench and read as before.

| Fingers | Worst slope (%) | Worst repeat (mV) |
|---|---|---|
| 4 | 5.123 | 0.016 |
| 10 | 5.130 | 0.033 |
| 20 | 5.058 | 0.025 |
| 40 | 5.052 | 0.017 |

The table below gives the coupling bench at the telling corners for 4 to 60 fingers on the output cascode line, with 20 fingers on the ramp cascode line. The bench now measures output_to_output with the ramp node held in track while output 1 steps from 0.3 V to 1.2 V and back. The effect of the ramps themselves on output 2 is printed apart as `ramp_to_output_pct`, which the study does not read.

| Fingers | Worst output_to_ramp (mV) | Worst output_to_output (%) |
|---|---|---|
| 4 | 0.056 | 0.961 |
| 10 | 0.056 | 0.395 |
| 20 | 0.153 | 0.188 |
| 40 | 0.074 | 0.093 |
| 60 | 0.056 | 0.061 |

More capacitance on `vcasco` lowers output_to_output. The figure times the finger count stays between 3.7 and 3.9 from 4 to 60 fingers, so the figure falls about in inverse proportion to the count. That is what a step that reaches output 2 through the shared `vcasco` line would give. The ladder's best figures are 0.061 % at 60 fingers and 0.056 mV of output_to_ramp at 4, 10 and 60 fingers. Forty fingers, with 0.093 % and 0.074 mV, is the least count within 0.05 of both, and 20 fingers, with 0.188 %, is not. The output_to_ramp figure stays far inside its 1.56 mV limit at every count. Its peak of 0.153 mV at 20 fingers, at ss_125, was not traced.

The earlier version of this report gave 1.560 % at 4 fingers rising to 1.753 % at 60, concluded that more capacitance on `vcasco` did not help and that the step reached output 2 by another path, and took 4 fingers. Those figures were an artefact of the old bench. Its window ran from the release of ramp B to the end of ramp C, so it held the disturbance of ramps B and C as well as that of the steps. Each ramp was released for 50 ns, long enough to take the node below the 0.3 V of the ports table. The conclusion and the pick of 4 fingers are withdrawn.

### 4.7 Chosen point and runner-up at every corner

The two tables below give every figure of the four benches at all 15 corners. Both points carry 20 fingers on `vcasc` and 40 on `vcasco`. The chosen point's coupling figures at the telling corners are the runs of the output line ladder at 40 fingers (section 4.6).

| Point | Corner | flatness.ramp_change_pct | flatness.rout_mohm | flatness.iramp_ua | ramp.repeat_err_mv | ramp.zero_err_mv | ramp.slope_change_pct | ramp.icap_ua | ramp.steady_ns | compliance.ratio_pct | compliance.line_pct_per_v | coupling.rise_err_mv | coupling.fall_err_mv | coupling.ramp_err_mv | coupling.output_dev_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen | tt_m40 | 0.491 | 83.241 | 1.900 | 0.024 | -7.769 | 1.913 | 1.791 | 27.885 | 0.393 | 0.641 | 0.026 | 0.001 | 0.026 | 0.093 |
| chosen | tt_27 | 0.532 | 82.599 | 1.916 | 0.024 | -7.505 | 2.462 | 1.808 | 27.630 | 0.428 | 0.560 | 0.038 | -0.002 | 0.038 | 0.082 |
| chosen | tt_125 | 0.856 | 75.738 | 1.930 | 0.025 | -7.486 | 4.982 | 1.820 | 27.449 | 0.729 | 0.506 | 0.068 | -0.020 | 0.068 | 0.079 |
| chosen | ss_m40 | 0.515 | 79.344 | 1.895 | 0.024 | -7.675 | 1.967 | 1.785 | 27.983 | 0.442 | 0.759 | 0.029 | 0.001 | 0.029 | 0.093 |
| chosen | ss_27 | 0.557 | 79.031 | 1.912 | 0.023 | -7.410 | 2.518 | 1.802 | 27.720 | 0.475 | 0.646 | 0.040 | -0.003 | 0.040 | 0.082 |
| chosen | ss_125 | 0.899 | 72.657 | 1.926 | 0.025 | -7.379 | 5.058 | 1.815 | 27.536 | 0.791 | 0.573 | 0.074 | -0.020 | 0.074 | 0.080 |
| chosen | ff_m40 | 0.469 | 87.133 | 1.904 | 0.024 | -7.864 | 1.858 | 1.798 | 27.784 | 0.349 | 0.554 | 0.022 | 0.000 | 0.022 | 0.093 |
| chosen | ff_27 | 0.510 | 86.207 | 1.921 | 0.024 | -7.599 | 2.400 | 1.814 | 27.537 | 0.386 | 0.492 | 0.034 | -0.003 | 0.034 | 0.081 |
| chosen | ff_125 | 0.817 | 78.927 | 1.935 | 0.025 | -7.591 | 4.974 | 1.827 | 27.359 | 0.672 | 0.450 | 0.062 | -0.021 | 0.062 | 0.078 |
| chosen | sf_m40 | 0.441 | 92.850 | 1.908 | 0.023 | -7.846 | 1.816 | 1.806 | 27.666 | 0.327 | 0.689 | 0.022 | 0.001 | 0.022 | 0.086 |
| chosen | sf_27 | 0.485 | 91.771 | 1.924 | 0.022 | -7.574 | 2.395 | 1.822 | 27.427 | 0.367 | 0.575 | 0.033 | -0.003 | 0.033 | 0.078 |
| chosen | sf_125 | 0.826 | 83.449 | 1.937 | 0.025 | -7.551 | 5.234 | 1.833 | 27.260 | 0.689 | 0.506 | 0.059 | -0.025 | 0.059 | 0.073 |
| chosen | fs_m40 | 0.551 | 74.166 | 1.891 | 0.025 | -7.690 | 2.023 | 1.777 | 28.108 | 0.474 | 0.640 | 0.030 | 0.001 | 0.030 | 0.100 |
| chosen | fs_27 | 0.588 | 74.019 | 1.908 | 0.025 | -7.439 | 2.465 | 1.794 | 27.836 | 0.503 | 0.568 | 0.041 | -0.003 | 0.041 | 0.088 |
| chosen | fs_125 | 0.894 | 68.587 | 1.923 | 0.026 | -7.419 | 4.818 | 1.808 | 27.640 | 0.781 | 0.519 | 0.057 | -0.018 | 0.057 | 0.085 |

| Point | Corner | flatness.ramp_change_pct | flatness.rout_mohm | flatness.iramp_ua | ramp.repeat_err_mv | ramp.zero_err_mv | ramp.slope_change_pct | ramp.icap_ua | ramp.steady_ns | compliance.ratio_pct | compliance.line_pct_per_v | coupling.rise_err_mv | coupling.fall_err_mv | coupling.ramp_err_mv | coupling.output_dev_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| runner-up | tt_m40 | 0.331 | 127.065 | 1.915 | 0.018 | -7.899 | 1.588 | 1.838 | 27.188 | 0.366 | 0.419 | 0.017 | 0.002 | 0.017 | 0.048 |
| runner-up | tt_27 | 0.400 | 120.870 | 1.929 | 0.018 | -7.551 | 2.338 | 1.853 | 26.973 | 0.444 | 0.389 | 0.025 | -0.005 | 0.025 | 0.046 |
| runner-up | tt_125 | 0.843 | 101.044 | 1.941 | 0.014 | -7.486 | 5.282 | 1.862 | 26.847 | 0.882 | 0.390 | 0.069 | -0.063 | 0.069 | 0.038 |
| runner-up | ss_m40 | 0.344 | 122.001 | 1.911 | 0.018 | -7.796 | 1.600 | 1.833 | 27.267 | 0.414 | 0.496 | 0.019 | 0.001 | 0.019 | 0.049 |
| runner-up | ss_27 | 0.417 | 115.964 | 1.926 | 0.018 | -7.451 | 2.365 | 1.848 | 27.047 | 0.495 | 0.450 | 0.027 | -0.006 | 0.027 | 0.046 |
| runner-up | ss_125 | 0.888 | 96.712 | 1.937 | 0.019 | -7.376 | 5.313 | 1.857 | 26.919 | 0.959 | 0.445 | 0.071 | -0.065 | 0.071 | 0.039 |
| runner-up | ff_m40 | 0.319 | 132.042 | 1.919 | 0.015 | -7.999 | 1.555 | 1.843 | 27.107 | 0.324 | 0.363 | 0.015 | 0.003 | 0.015 | 0.048 |
| runner-up | ff_27 | 0.385 | 125.681 | 1.933 | 0.018 | -7.648 | 2.310 | 1.858 | 26.898 | 0.398 | 0.341 | 0.022 | -0.005 | 0.022 | 0.046 |
| runner-up | ff_125 | 0.804 | 105.411 | 1.945 | 0.015 | -7.586 | 5.258 | 1.867 | 26.773 | 0.813 | 0.345 | 0.069 | -0.058 | 0.069 | 0.038 |
| runner-up | sf_m40 | 0.304 | 139.082 | 1.922 | 0.014 | -7.976 | 1.546 | 1.849 | 27.020 | 0.304 | 0.453 | 0.014 | 0.002 | 0.014 | 0.044 |
| runner-up | sf_27 | 0.376 | 132.802 | 1.936 | 0.018 | -7.617 | 2.430 | 1.864 | 26.819 | 0.384 | 0.395 | 0.022 | -0.006 | 0.022 | 0.044 |
| runner-up | sf_125 | 0.832 | 110.988 | 1.947 | 0.014 | -7.546 | 5.625 | 1.873 | 26.700 | 0.838 | 0.384 | 0.072 | -0.061 | 0.072 | 0.036 |
| runner-up | fs_m40 | 0.363 | 115.207 | 1.907 | 0.019 | -7.814 | 1.628 | 1.826 | 27.358 | 0.442 | 0.422 | 0.019 | 0.001 | 0.019 | 0.053 |
| runner-up | fs_27 | 0.431 | 109.329 | 1.923 | 0.019 | -7.480 | 2.313 | 1.842 | 27.131 | 0.520 | 0.399 | 0.028 | -0.005 | 0.028 | 0.047 |
| runner-up | fs_125 | 0.861 | 91.631 | 1.935 | 0.020 | -7.394 | 4.953 | 1.852 | 26.994 | 0.941 | 0.406 | 0.064 | -0.033 | 0.064 | 0.043 |

### 4.8 Headroom of the chosen point at every corner

The table below gives the chosen point's operating point and port capacitance at all 15 corners, from the scan deck.

| Corner | gm/ID | V_x at 0.3 V (V) | V_x - V_dsat at 0.3 V (V) | Cascode V_DS at 0.35 V (V) | Cascode V_dsat at 0.35 V (V) | C_port at 0.35 V (fF) | C_port at 0.65 V (fF) | C_port at 0.95 V (fF) | 0.3 to 0.4 V (%) | 0.4 to 1.0 V (%) | Flatness (%) | Slope estimate (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 11.51 | 0.179 | 0.041 | 0.170 | 0.040 | 7.7 | 5.7 | 5.3 | 0.117 | 0.374 | 0.491 | 1.82 |
| tt_27 | 9.56 | 0.205 | 0.033 | 0.143 | 0.051 | 9.2 | 5.7 | 5.2 | 0.155 | 0.377 | 0.532 | 2.43 |
| tt_125 | 7.93 | 0.238 | 0.018 | 0.106 | 0.068 | 16.1 | 5.6 | 5.1 | 0.435 | 0.421 | 0.856 | 5.03 |
| ss_m40 | 11.30 | 0.178 | 0.038 | 0.171 | 0.040 | 7.8 | 5.8 | 5.3 | 0.122 | 0.393 | 0.515 | 1.86 |
| ss_27 | 9.38 | 0.205 | 0.030 | 0.144 | 0.051 | 9.2 | 5.7 | 5.2 | 0.161 | 0.395 | 0.557 | 2.47 |
| ss_125 | 7.76 | 0.238 | 0.014 | 0.106 | 0.068 | 16.2 | 5.7 | 5.1 | 0.459 | 0.440 | 0.899 | 5.08 |
| ff_m40 | 11.70 | 0.180 | 0.043 | 0.169 | 0.040 | 7.6 | 5.6 | 5.2 | 0.112 | 0.356 | 0.469 | 1.78 |
| ff_27 | 9.73 | 0.206 | 0.036 | 0.142 | 0.051 | 9.1 | 5.5 | 5.1 | 0.149 | 0.361 | 0.510 | 2.39 |
| ff_125 | 8.09 | 0.238 | 0.021 | 0.106 | 0.068 | 16.0 | 5.5 | 5.0 | 0.414 | 0.403 | 0.817 | 4.99 |
| sf_m40 | 11.55 | 0.184 | 0.046 | 0.165 | 0.040 | 7.4 | 5.4 | 5.0 | 0.106 | 0.334 | 0.441 | 1.77 |
| sf_27 | 9.61 | 0.210 | 0.038 | 0.138 | 0.051 | 9.1 | 5.3 | 4.9 | 0.146 | 0.339 | 0.485 | 2.45 |
| sf_125 | 7.98 | 0.241 | 0.022 | 0.101 | 0.068 | 16.9 | 5.3 | 4.8 | 0.444 | 0.382 | 0.826 | 5.36 |
| fs_m40 | 11.46 | 0.174 | 0.035 | 0.175 | 0.039 | 8.0 | 6.1 | 5.5 | 0.129 | 0.421 | 0.551 | 1.88 |
| fs_27 | 9.50 | 0.200 | 0.028 | 0.148 | 0.051 | 9.2 | 6.0 | 5.4 | 0.166 | 0.422 | 0.588 | 2.42 |
| fs_125 | 7.87 | 0.234 | 0.014 | 0.111 | 0.068 | 15.4 | 5.9 | 5.3 | 0.429 | 0.465 | 0.894 | 4.75 |

### 4.9 Gate line

The gate line's kT/C share is taken as in section 6.5, with C_cap the difference of the gate line's capacitance at 100 kHz with and without the 140 fingers. The table below gives it for the chosen point.

| Corner | gm/ID | C_cap (pF) | kT/C share (mV) |
|---|---|---|---|
| tt_m40 | 11.51 | 24.71 | 0.105 |
| tt_27 | 9.56 | 24.18 | 0.100 |
| tt_125 | 7.93 | 23.59 | 0.097 |
| ss_m40 | 11.30 | 24.72 | 0.103 |
| ss_27 | 9.38 | 24.21 | 0.098 |
| ss_125 | 7.76 | 23.62 | 0.095 |
| ff_m40 | 11.70 | 24.69 | 0.107 |
| ff_27 | 9.73 | 24.16 | 0.102 |
| ff_125 | 8.09 | 23.55 | 0.099 |
| sf_m40 | 11.55 | 24.70 | 0.105 |
| sf_27 | 9.61 | 24.18 | 0.101 |
| sf_125 | 7.98 | 23.57 | 0.098 |
| fs_m40 | 11.46 | 24.71 | 0.105 |
| fs_27 | 9.50 | 24.19 | 0.099 |
| fs_125 | 7.87 | 23.60 | 0.096 |

## 5. Findings

### 5.1 Shift window

At the chosen sizes the worst flatness at the scan corners is 1.039 % at a shift of 0.06 V, 0.958 % at 0.07 V and 0.899 % at 0.08 V. It stays at or below 0.9 % up to 0.14 V and reaches 0.969 % at 0.18 V. The slope estimate rises from 4.53 % at 0.07 V to 5.74 % at 0.09 V and 11.30 % at 0.14 V. The bias branch that will replace the ideal shift must therefore keep it above about 0.07 V for the flatness row, and every 0.01 V above 0.08 V adds 0.7 to 1.4 points to the slope estimate.

### 5.2 Output to output

The coupling bench's output_to_output figure, measured with the ramp node in track, is 0.073 % to 0.100 % for the chosen point and 0.036 % to 0.053 % for the runner-up. Both hold the stretch row's 1 % at every corner, and both are worst at −40 °C. The figure falls about in inverse proportion to the finger count on `vcasco`, from 0.961 % at 4 fingers to 0.061 % at 60, worst at the telling corners, and the study's rule takes 40 fingers (section 4.6). The earlier version of this report gave 0.88 % to 1.56 % for the chosen point with 4 fingers and held that the finger count did not lower the figure. Both came from the old bench's window and no longer apply. The first round's point is no longer run in the coupling bench (section 4.1), so its earlier figures of 1.87 % to 7.55 % have no counterpart in the present run. The row is a stretch row and gates nothing.

### 5.3 Ramp release window

The ramp and coupling benches release each ramp for 34 ns. The chosen point's steady ramps take 27.3 ns to 28.1 ns from 0.95 V to 0.45 V in the ramp bench, and the runner-up's take 26.7 ns to 27.4 ns, inside that release. The release holds 0.55 V on 100 fF, so a point whose capacitor current averages less than about 1.62 µA from 1.0 V to 0.45 V does not reach 0.45 V in time. The ramp bench then prints 999 mV for its repeat figure, which fails the ramp_repeat row, and the coupling bench gives no passing figure. The first round's point is such a point at ss_m40 (section 4.1).

## 6. First round: DC flatness alone

This section is the record of the first round, which picked the point by DC flatness alone. Its figures came from the first version of the same command, as committed in e6b50b8 ("First sizing study of rampsink; benches take the reference stand-in from the spec point"), on the circuit of that time, which had no output cascodes, one cascode line held by an ideal source and the shift in the flatness bench. The current command does not repeat these runs. The text is kept as it was written, with its section numbers moved under this section. Its 40/1 cascode was replaced in this round because of the ramp-port loading of section 6.7.1, which the ramp bench now measures (section 4.1). Finding 6.7.2 no longer applies, because the benches now take the shift from the spec point.

### 6.1 Point picked by the first round

The cell is sized as in the table below. These values were written once, after the study had run, into the [rampsink] section of the spec point (designs/rampbias.toml), from which the cell's layout is drawn. The command was run again after the file had been written. It gave the same point and reported that the file holds it, and the tables below are from that run.

| Device | Model | W (µm) | L (µm) | Count |
|---|---|---|---|---|
| Unit (reference, outputs, ramp sink, dummies) | nfet_01v8_lvt | 1.56 | 13.5 | 18 |
| Ramp cascode | nfet_01v8_lvt | 40 | 1.0 | 1 |
| Gate-line capacitor finger | nfet_01v8_lvt | 5 | 5 | 140 |
| Cascode gate shift above the gate line | | | | 0.04 V |

The unit has 21.06 µm² of gate. The point meets the specification's flatness limit of 1 % at all 15 corners, with the figures below.

| Figure | Value | Corner |
|---|---|---|
| Worst flatness | 0.670 % | ss_125 |
| Least flatness | 0.343 % | sf_m40 |
| Sink gm/ID at 125 °C | 7.83 to 8.13 (7.98 at tt) | ss_125, ff_125 |
| Sink gm/ID at −40 °C | 11.35 to 11.71 | ss_m40, ff_m40 |
| V_x at V_cap = 0.3 V, 125 °C | 0.247 V to 0.250 V | |
| V_x above the sink's V_dsat at V_cap = 0.3 V | 0.027 V to 0.048 V | least at ss_125 and fs_125 |
| Cascode V_DS at V_cap = 0.3 V | 0.050 V to 0.117 V | least at ss_125 |
| Capacitor's simulated C, least | 23.55 pF | ff_125 |
| Gate-line kT/C share of the ramp noise, 125 °C | 0.096 mV to 0.099 mV | |
| Gate-line kT/C share, worst of all corners | 0.107 mV | ff_m40 |
| Branch ratio error (ramp sink against an output) | 4.01 % | fs_m40 |

The point was picked by four rules, in this order:

1. The unit is the one of about 21 µm² whose sink gm/ID at tt_125 lies within 8.0 ± 0.2 and stays at or below 8.4 at every 125 °C corner. The ceiling of 8.4 is the gm/ID at which a plain lvt sink still meets 1.2 mV at 125 °C with the kit's noise (Design review of the architecture, R3). Of the four units run, only 1.56/13.5 qualifies.
2. The cascode length stays at 1 µm. The width starts at 10 µm and is doubled while each doubling lowers the worst-corner flatness by at least 0.05 percentage points. The rule stops at 40 µm, because 80 µm gains only 0.036 points and doubles the cascode's channel capacitance on the ramp node (section 6.7.1).
3. The shift is the one with the least worst-corner flatness among the shifts whose branch ratio error stays within the specification's 5 % at every corner. At the chosen unit and cascode the least flatness falls at 0.04 V whether or not the ratio is held.
4. The capacitor has 5 µm × 5 µm fingers, and its finger count is the least even count that holds the gate line's kT/C share at 0.1 mV at every 125 °C corner, taking the capacitance per finger at the corner where it is least.

### 6.2 Why the provisional point failed

The provisional point (unit 1.5/14, cascode 8/1, shift 0.23 V, 100 fingers) reads 0.354 % to 1.295 % and misses the limit at every 125 °C corner, as the table below shows. The loss lies at the low end of the ramp and not in the output resistance. At 125 °C the current changes by 0.98 % to 1.08 % between 0.3 V and 0.4 V and by only 0.20 % to 0.21 % between 0.4 V and 1.0 V, and R_out (0.5 V to 0.8 V) is 365 MΩ to 371 MΩ. The 8/1 cascode runs at 2 µA in moderate inversion, with a V_dsat of 0.13 V at 125 °C (0.064 V for the chosen 40/1 cascode), and the 0.23 V shift sets V_x to 0.36 V at the top of the range. At V_cap = 0.3 V only 0.018 V is left across the cascode, which then works in triode, and V_x falls by 0.08 V to 0.282 V, where the sink is 0.05 V above its V_dsat at 125 °C. A wider cascode in weak inversion with a shift near zero shares the 0.3 V between the two devices, which is what the scan in section 6.4 does.

| Corner | gm/ID | V_x at 0.3 V (V) | Cascode V_DS at 0.3 V (V) | V_x at 1.0 V (V) | 0.3 to 0.4 V (%) | 0.4 to 1.0 V (%) | R_out (MΩ) | Flatness (%) |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 11.28 | 0.278 | 0.022 | 0.310 | 0.282 | 0.082 | 407 | 0.365 |
| tt_27 | 9.41 | 0.281 | 0.019 | 0.333 | 0.509 | 0.094 | 437 | 0.604 |
| tt_125 | 7.84 | 0.282 | 0.018 | 0.364 | 1.027 | 0.204 | 368 | 1.231 |
| ss_m40 | 11.09 | 0.278 | 0.022 | 0.311 | 0.291 | 0.082 | 410 | 0.373 |
| ss_27 | 9.24 | 0.281 | 0.019 | 0.335 | 0.528 | 0.096 | 440 | 0.624 |
| ss_125 | 7.69 | 0.282 | 0.018 | 0.366 | 1.080 | 0.214 | 365 | 1.295 |
| ff_m40 | 11.46 | 0.277 | 0.023 | 0.309 | 0.275 | 0.083 | 403 | 0.357 |
| ff_27 | 9.56 | 0.281 | 0.019 | 0.332 | 0.493 | 0.093 | 435 | 0.586 |
| ff_125 | 7.98 | 0.282 | 0.018 | 0.362 | 0.980 | 0.195 | 371 | 1.175 |
| sf_m40 | 11.29 | 0.279 | 0.021 | 0.312 | 0.294 | 0.082 | 409 | 0.376 |
| sf_27 | 9.43 | 0.281 | 0.019 | 0.335 | 0.519 | 0.095 | 440 | 0.614 |
| sf_125 | 7.87 | 0.282 | 0.018 | 0.365 | 1.025 | 0.207 | 370 | 1.232 |
| fs_m40 | 11.26 | 0.277 | 0.023 | 0.308 | 0.272 | 0.083 | 404 | 0.354 |
| fs_27 | 9.38 | 0.281 | 0.019 | 0.331 | 0.500 | 0.094 | 435 | 0.594 |
| fs_125 | 7.81 | 0.282 | 0.018 | 0.362 | 1.030 | 0.202 | 366 | 1.231 |

These figures reproduce the schematic sign-off figures quoted for the provisional point (0.35 % to 1.29 %, worst at ss_125).

### 6.3 Unit

Four units of about 21 µm² were run, with L = 12.5, 13.0, 13.5 and 14.0 µm and W = 21 µm² / L rounded to 0.01 µm. The sink's gm/ID is read from the operating point of the first sink unit at V_cap = 0.65 V. It depends on V_x as well as on W/L, because the sink works close to its V_dsat, so each unit is read at the cascode and shift that section 6.4 picked for it. The table below gives gm/ID and the gate-line voltage V_GS at all 15 corners.

| Unit W/L (µm) | Cascode (µm), shift (V) | tt_m40 | tt_27 | tt_125 | ss_m40 | ss_27 | ss_125 | ff_m40 | ff_27 | ff_125 | sf_m40 | sf_27 | sf_125 | fs_m40 | fs_27 | fs_125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.68/12.5 (gm/ID) | 20/1, 0.09 | 12.44 | 10.37 | 8.64 | 12.26 | 10.22 | 8.50 | 12.61 | 10.52 | 8.78 | 12.45 | 10.40 | 8.68 | 12.42 | 10.35 | 8.61 |
| 1.62/13 (gm/ID) | 40/1, 0.05 | 11.98 | 9.98 | 8.32 | 11.80 | 9.82 | 8.17 | 12.15 | 10.14 | 8.46 | 11.99 | 10.01 | 8.35 | 11.96 | 9.95 | 8.28 |
| 1.56/13.5 (gm/ID) | 40/1, 0.04 | 11.53 | 9.60 | 7.98 | 11.35 | 9.43 | 7.83 | 11.71 | 9.75 | 8.13 | 11.55 | 9.62 | 8.02 | 11.51 | 9.56 | 7.94 |
| 1.5/14 (gm/ID) | 40/1, 0.03 | 11.08 | 9.21 | 7.65 | 10.89 | 9.04 | 7.50 | 11.27 | 9.37 | 7.79 | 11.10 | 9.24 | 7.68 | 11.06 | 9.18 | 7.61 |
| 1.68/12.5 (V_GS, V) | 20/1, 0.09 | 0.629 | 0.606 | 0.575 | 0.651 | 0.629 | 0.599 | 0.607 | 0.583 | 0.552 | 0.601 | 0.577 | 0.547 | 0.657 | 0.634 | 0.604 |
| 1.62/13 (V_GS, V) | 40/1, 0.05 | 0.635 | 0.613 | 0.584 | 0.658 | 0.637 | 0.609 | 0.613 | 0.590 | 0.560 | 0.607 | 0.585 | 0.556 | 0.663 | 0.642 | 0.613 |
| 1.56/13.5 (V_GS, V) | 40/1, 0.04 | 0.642 | 0.621 | 0.594 | 0.665 | 0.645 | 0.618 | 0.619 | 0.598 | 0.570 | 0.614 | 0.593 | 0.565 | 0.670 | 0.650 | 0.623 |
| 1.5/14 (V_GS, V) | 40/1, 0.03 | 0.649 | 0.629 | 0.604 | 0.672 | 0.653 | 0.629 | 0.626 | 0.606 | 0.579 | 0.620 | 0.601 | 0.575 | 0.677 | 0.658 | 0.633 |

Flatness improves as gm/ID rises, because the sink's V_dsat falls. The 1.62/13 unit gives 0.594 % but reads 8.32 at tt_125 and 8.46 at ff_125, past the band and the noise ceiling. The 1.5/14 unit reads 7.47 to 7.85 at 125 °C, and its best point gives 0.699 %.

### 6.4 Cascode and shift

Every unit was run with cascodes of 10, 20, 40, 80 and 160 µm at L = 1 µm, and the chosen unit also with 40 µm at L = 0.5 µm and 1.5 µm. Each point was run at all 15 corners with the shift stepped from −0.04 V to 0.12 V in 0.01 V steps. The scan renders the cell with two capacitor fingers, because the capacitor carries no DC current. At the chosen point the study checks that 100 fingers give the same flatness and gm/ID to within 0.001 at every corner, and it stops otherwise. The table below gives each point at its own best shift (rule 3 of section 6.1). V_x, the cascode's V_DS and the ramp-node capacitance C_ramp are read at V_cap = 0.3 V.

| Unit W/L (µm) | Cascode W/L (µm) | Shift (V) | Worst flatness (%) | Corner | Least flatness (%) | gm/ID tt_125 | gm/ID at 125 °C | gm/ID tt_m40 | Least V_x (V) | Least cascode V_DS (V) | Worst branch ratio (%) | Most C_ramp (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.68/12.5 | 10/1 | 0.12 | 0.656 | ss_125 | 0.228 | 8.62 | 8.48 to 8.76 | 12.45 | 0.197 | 0.059 | 3.45 | 106 |
| 1.68/12.5 | 20/1 | 0.09 | 0.574 | ss_125 | 0.245 | 8.64 | 8.50 to 8.78 | 12.44 | 0.194 | 0.054 | 3.55 | 143 |
| 1.68/12.5 | 40/1 | 0.06 | 0.530 | ss_125 | 0.266 | 8.66 | 8.51 to 8.79 | 12.43 | 0.189 | 0.049 | 3.70 | 217 |
| 1.68/12.5 | 80/1 | 0.03 | 0.504 | ss_125 | 0.282 | 8.67 | 8.53 to 8.80 | 12.40 | 0.183 | 0.046 | 3.92 | 359 |
| 1.68/12.5 | 160/1 | −0.01 | 0.485 | ss_125 | 0.338 | 8.65 | 8.51 to 8.79 | 12.32 | 0.168 | 0.050 | 4.63 | 558 |
| 1.62/13 | 10/1 | 0.12 | 0.736 | ss_125 | 0.225 | 8.31 | 8.17 to 8.46 | 12.03 | 0.202 | 0.054 | 3.30 | 119 |
| 1.62/13 | 20/1 | 0.08 | 0.644 | ss_125 | 0.275 | 8.30 | 8.16 to 8.44 | 12.00 | 0.191 | 0.054 | 3.66 | 145 |
| 1.62/13 | 40/1 | 0.05 | 0.594 | ss_125 | 0.301 | 8.32 | 8.17 to 8.46 | 11.98 | 0.186 | 0.050 | 3.84 | 219 |
| 1.62/13 | 80/1 | 0.02 | 0.563 | ss_125 | 0.317 | 8.33 | 8.19 to 8.47 | 11.95 | 0.180 | 0.047 | 4.09 | 360 |
| 1.62/13 | 160/1 | −0.01 | 0.542 | ss_125 | 0.331 | 8.34 | 8.19 to 8.48 | 11.91 | 0.173 | 0.044 | 4.44 | 620 |
| 1.56/13.5 | 10/1 | 0.11 | 0.831 | ss_125 | 0.249 | 7.98 | 7.83 to 8.12 | 11.60 | 0.200 | 0.054 | 3.39 | 123 |
| 1.56/13.5 | 20/1 | 0.07 | 0.728 | ss_125 | 0.311 | 7.96 | 7.81 to 8.11 | 11.56 | 0.188 | 0.054 | 3.80 | 148 |
| **1.56/13.5** | **40/1** | **0.04** | **0.670** | **ss_125** | 0.343 | 7.98 | 7.83 to 8.13 | 11.53 | 0.183 | 0.050 | 4.01 | 222 |
| 1.56/13.5 | 80/1 | 0.01 | 0.634 | ss_125 | 0.360 | 8.00 | 7.85 to 8.14 | 11.50 | 0.177 | 0.047 | 4.30 | 363 |
| 1.56/13.5 | 160/1 | −0.02 | 0.610 | ss_125 | 0.377 | 8.01 | 7.86 to 8.15 | 11.45 | 0.170 | 0.044 | 4.70 | 623 |
| 1.5/14 | 10/1 | 0.10 | 0.943 | ss_125 | 0.279 | 7.64 | 7.49 to 7.79 | 11.17 | 0.197 | 0.054 | 3.51 | 127 |
| 1.5/14 | 20/1 | 0.06 | 0.826 | ss_125 | 0.356 | 7.62 | 7.47 to 7.77 | 11.11 | 0.186 | 0.054 | 3.98 | 152 |
| 1.5/14 | 40/1 | 0.03 | 0.760 | ss_125 | 0.395 | 7.65 | 7.50 to 7.79 | 11.08 | 0.181 | 0.049 | 4.22 | 226 |
| 1.5/14 | 80/1 | 0.00 | 0.719 | ss_125 | 0.410 | 7.66 | 7.51 to 7.81 | 11.04 | 0.175 | 0.046 | 4.56 | 368 |
| 1.5/14 | 160/1 | −0.02 | 0.699 | ss_125 | 0.369 | 7.71 | 7.56 to 7.85 | 11.05 | 0.176 | 0.039 | 4.49 | 687 |
| 1.56/13.5 | 40/0.5 | 0.05 | 0.745 | ss_125 | 0.360 | 8.04 | 7.89 to 8.19 | 11.55 | 0.183 | 0.039 | 3.97 | 166 |
| 1.56/13.5 | 40/1.5 | 0.04 | 0.627 | ss_125 | 0.302 | 7.95 | 7.81 to 8.09 | 11.54 | 0.185 | 0.053 | 3.95 | 292 |

The worst corner is ss_125 for every point at its best shift. Wider cascodes keep V_x steadier at the low end and let the shift fall, but the gain per doubling shrinks from 0.10 points (10 to 20 µm) to 0.06, 0.04 and 0.02 points. The 1.5 µm cascode gains 0.043 points over 1 µm at the same width, for 32 % more ramp-node capacitance at 0.3 V, and the 0.5 µm cascode loses 0.075 points.

The table below gives the shift sweep at the chosen unit and cascode. Below 0.04 V the sink runs closer to its V_dsat, which raises the branch ratio error at −40 °C and, below 0.01 V, the flatness at fs_m40. Above 0.04 V the cascode's V_DS at 0.3 V shrinks and the low end at 125 °C grows.

| Shift (V) | Worst flatness (%) | Corner | Least V_x at 0.3 V (V) | Least cascode V_DS at 0.3 V (V) | Worst branch ratio (%) | Corner |
|---|---|---|---|---|---|---|
| −0.04 | 1.880 | fs_m40 | 0.119 | 0.107 | 12.07 | fs_m40 |
| −0.03 | 1.540 | fs_m40 | 0.127 | 0.099 | 10.11 | fs_m40 |
| −0.02 | 1.249 | fs_m40 | 0.134 | 0.092 | 8.54 | fs_m40 |
| −0.01 | 1.008 | fs_m40 | 0.142 | 0.084 | 7.30 | fs_m40 |
| 0.00 | 0.812 | fs_m40 | 0.151 | 0.077 | 6.32 | fs_m40 |
| 0.01 | 0.746 | ss_125 | 0.159 | 0.069 | 5.54 | fs_m40 |
| 0.02 | 0.703 | ss_125 | 0.167 | 0.062 | 4.92 | fs_m40 |
| 0.03 | 0.679 | ss_125 | 0.175 | 0.056 | 4.42 | fs_m40 |
| **0.04** | **0.670** | ss_125 | 0.183 | 0.050 | 4.01 | fs_m40 |
| 0.05 | 0.673 | ss_125 | 0.191 | 0.044 | 3.67 | fs_m40 |
| 0.06 | 0.685 | ss_125 | 0.200 | 0.039 | 3.39 | fs_m40 |
| 0.07 | 0.706 | ss_125 | 0.208 | 0.034 | 3.15 | fs_m40 |
| 0.08 | 0.732 | ss_125 | 0.216 | 0.030 | 2.94 | fs_m40 |
| 0.09 | 0.762 | ss_125 | 0.224 | 0.026 | 2.76 | fs_m40 |
| 0.10 | 0.796 | ss_125 | 0.232 | 0.023 | 2.60 | ff_m40 |
| 0.11 | 0.833 | ss_125 | 0.240 | 0.020 | 2.46 | ff_m40 |
| 0.12 | 0.872 | ss_125 | 0.248 | 0.017 | 2.32 | ff_m40 |

The bias branch that will replace the ideal shift must therefore hold it between about 0.03 V and 0.07 V over all corners, where the worst flatness stays at or below 0.706 % and the branch ratio error at or below 4.42 %.

### 6.5 Gate-line capacitor

The gate line's kT/C share of the ramp noise is taken as gm/ID × ΔV × √(kT/C), with ΔV = 0.8 V and gm/ID of the sink, which has no degeneration (arorampbias architecture, section 3.5 "Noise against headroom"). C is the capacitor's own small-signal capacitance at the gate-line voltage. It is found from two AC runs at 100 kHz, with a 1 A AC current into `iref` at the bench's bias, one with the capacitor and one with the cell rendered without it, and is the difference of the two line capacitances. The share is computed with the capacitor alone. The array's own gates add 1.45 pF to 1.52 pF, which would lower the share by about 3 %.

The capacitor stage ran the chosen unit, cascode and shift with 100 fingers and without the capacitor. The table below gives the capacitance per finger, the capacitance that 0.1 mV needs at each 125 °C corner with that corner's gm/ID, and the capacitance of the 140 fingers chosen. The least capacitance per finger is 168.2 fF at ff_125, against about 208 fF from the model's oxide thickness of 4.148 nm, because a gate at 0.57 V to 0.67 V is only moderately inverted. The greatest need is 23.23 pF at ff_125, which gives 138.1 fingers and 140 after rounding up to an even count.

| Corner | C per finger (fF) | C needed for 0.1 mV (pF) | C of 140 fingers (pF) | kT/C share (mV) |
|---|---|---|---|---|
| tt_m40 | 176.5 | | 24.71 | 0.105 |
| tt_27 | 172.7 | | 24.18 | 0.100 |
| tt_125 | 168.5 | 22.41 | 23.59 | 0.097 |
| ss_m40 | 176.6 | | 24.72 | 0.104 |
| ss_27 | 172.9 | | 24.21 | 0.099 |
| ss_125 | 168.7 | 21.59 | 23.62 | 0.096 |
| ff_m40 | 176.4 | | 24.69 | 0.107 |
| ff_27 | 172.6 | | 24.16 | 0.102 |
| ff_125 | 168.2 | 23.23 | 23.55 | 0.099 |
| sf_m40 | 176.5 | | 24.70 | 0.105 |
| sf_27 | 172.7 | | 24.18 | 0.101 |
| sf_125 | 168.4 | 22.61 | 23.57 | 0.098 |
| fs_m40 | 176.5 | | 24.71 | 0.105 |
| fs_27 | 172.8 | | 24.19 | 0.100 |
| fs_125 | 168.6 | 22.20 | 23.60 | 0.097 |

The share is larger at −40 °C (0.104 mV to 0.107 mV) than at 125 °C, because gm/ID rises from about 8 to about 11.5 faster than kT falls. The capacitor is sized for 0.1 mV at 125 °C, the noise row's worst temperature, and the −40 °C share is left at 0.107 mV. The capacitor holds 3500 µm² of gate, about a sixth of the specification's stretch area of 20,000 µm².

### 6.6 First round's point at every corner

The table below gives the chosen point at all 15 corners. The flatness column is computed by the study from the swept curve, and the bench column is the figure printed by the flatness bench itself, run unchanged except for its shift at each corner. The study stops if the two differ by more than 0.005 points. The branch ratio error is 100 × (2 × I_out / I_ramp − 1), with I_out the current of one output and I_ramp that of the ramp sink. It is read from the unit currents of the first output and the first sink unit at V_cap = 0.65 V with the outputs at 0.5 V.

| Corner | gm/ID | V_GS (V) | V_x at 0.3 V (V) | V_x − V_dsat (V) | Cascode V_DS at 0.3 V (V) | V_x at 1.0 V (V) | 0.3 to 0.4 V (%) | 0.4 to 1.0 V (%) | R_out (MΩ) | Flatness (%) | Bench (%) | Branch ratio (%) | C_ramp at 0.3 V (fF) | C_ramp at 1.0 V (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 11.53 | 0.642 | 0.185 | 0.047 | 0.115 | 0.193 | 0.075 | 0.278 | 111 | 0.354 | 0.354 | 3.94 | 41 | 16.7 |
| tt_27 | 9.60 | 0.621 | 0.213 | 0.042 | 0.087 | 0.223 | 0.099 | 0.258 | 120 | 0.357 | 0.357 | 3.29 | 75 | 16.4 |
| tt_125 | 7.98 | 0.594 | 0.249 | 0.029 | 0.051 | 0.265 | 0.380 | 0.257 | 124 | 0.637 | 0.637 | 2.68 | 185 | 16.2 |
| ss_m40 | 11.35 | 0.665 | 0.186 | 0.046 | 0.114 | 0.195 | 0.076 | 0.278 | 112 | 0.353 | 0.353 | 3.91 | 42 | 16.9 |
| ss_27 | 9.43 | 0.645 | 0.215 | 0.041 | 0.085 | 0.225 | 0.102 | 0.257 | 121 | 0.359 | 0.359 | 3.27 | 78 | 16.6 |
| ss_125 | 7.83 | 0.618 | 0.250 | 0.027 | 0.050 | 0.268 | 0.411 | 0.258 | 124 | 0.670 | 0.670 | 2.66 | 192 | 16.4 |
| ff_m40 | 11.71 | 0.619 | 0.183 | 0.047 | 0.117 | 0.192 | 0.075 | 0.279 | 111 | 0.354 | 0.354 | 3.97 | 40 | 16.5 |
| ff_27 | 9.75 | 0.598 | 0.212 | 0.042 | 0.088 | 0.221 | 0.097 | 0.258 | 120 | 0.355 | 0.355 | 3.32 | 72 | 16.2 |
| ff_125 | 8.13 | 0.570 | 0.247 | 0.030 | 0.053 | 0.263 | 0.353 | 0.256 | 124 | 0.609 | 0.609 | 2.69 | 179 | 16.0 |
| sf_m40 | 11.55 | 0.614 | 0.186 | 0.048 | 0.114 | 0.195 | 0.073 | 0.270 | 114 | 0.343 | 0.343 | 3.88 | 40 | 15.8 |
| sf_27 | 9.62 | 0.593 | 0.215 | 0.043 | 0.085 | 0.224 | 0.098 | 0.250 | 124 | 0.349 | 0.349 | 3.24 | 76 | 15.5 |
| sf_125 | 8.02 | 0.565 | 0.249 | 0.030 | 0.051 | 0.266 | 0.382 | 0.250 | 128 | 0.633 | 0.633 | 2.63 | 186 | 15.3 |
| fs_m40 | 11.51 | 0.670 | 0.183 | 0.045 | 0.117 | 0.192 | 0.077 | 0.287 | 108 | 0.364 | 0.364 | 4.01 | 41 | 17.6 |
| fs_27 | 9.56 | 0.650 | 0.212 | 0.040 | 0.088 | 0.221 | 0.101 | 0.266 | 117 | 0.366 | 0.366 | 3.35 | 75 | 17.3 |
| fs_125 | 7.94 | 0.623 | 0.248 | 0.027 | 0.052 | 0.264 | 0.378 | 0.265 | 121 | 0.643 | 0.643 | 2.73 | 184 | 17.1 |

At 125 °C the low end still carries 0.35 % to 0.41 % and the rest of the range 0.25 % to 0.27 %. At −40 °C and 27 °C the low end is small and the change comes from the output resistance, 108 MΩ to 128 MΩ, which is lower than the provisional point's because V_x sits closer to the sink's V_dsat.

### 6.7 Open findings

#### 6.7.1 Ramp-node capacitance near 0.3 V

At V_cap = 0.3 V the cascode leaves saturation and the ramp node sees its channel and the sink node. The small-signal capacitance of the cell's ramp port at 100 kHz is 179 fF to 192 fF at 125 °C for the chosen point and 16 fF at 1.0 V, against 122 fF to 127 fF and 3.4 fF for the provisional point. The ramp's own capacitor is 100 fF. The flatness row is a DC figure and does not see this, and the schematic has no drain junction capacitance (the devices carry no ad, as, pd or ps). The effect on the ramp's slope near the bottom of its range needs a transient bench on the extracted cell, which this study did not run. This loading is the reason the cascode width is held at 40 µm rather than taken to the widest point run.

#### 6.7.2 The flatness bench still holds the old shift

The flatness bench sets `vcasc_shift` to 0.23 V, and the sign-off runs it unchanged. The study runs the chosen sizes in the bench with that shift as well, and they read 0.584 % to 1.363 % and miss the limit at every 125 °C corner (1.281 % to 1.363 %, worst at ss_125), because the cascode is again in triode at the low end. The bench's shift must become 0.04 V. Until it does, the project test `test_flatness_bench_follows_the_spec_point` fails, because it compares the bench's shift with the spec point's. The study does not edit the bench.

#### 6.7.3 Branch ratio margin at −40 °C

The sink's V_x at V_cap = 0.65 V is 0.19 V to 0.26 V, and at V_cap = 0.3 V it lies only 0.027 V to 0.048 V above the sink's V_dsat, while the outputs sit at 0.5 V. The ramp sink therefore copies 2.6 % to 4.0 % less current per unit than an output, against the specification's 5 %. The margin is 1 point at −40 °C, and a higher shift would widen it at the cost of flatness at 125 °C (section 6.4). The figure is read from operating points in this study's deck and is not the supply bench's figure.

## 7. What was not run

The study ran only the schematic netlist, in the four project benches and its own scan deck. The following were not run:

- the sign-off command, the extracted netlist and the layout;
- the noise bench or any `.noise` analysis, so the kT/C share is computed from gm/ID and the simulated capacitance and not from a simulated ramp-noise figure;
- mismatch samples, supplies other than 1.2 V, the resistor and capacitor corners and the crossed corners;
- the reference and its bias branches, since the reference current, the shift and the 100 kΩ line resistances are the benches' stand-ins;
- the degenerated and gain-boosted sink topologies, units other than 1.56/13.5 µm and cascode lengths other than 0.5, 0.75 and 1 µm;
- output cascode widths other than half the ramp cascode's;
- the compliance bench for any point other than the first round's point and the two finalists, the coupling bench for any point other than the output line ladder and the two finalists, and the ramp and flatness benches for points other than those of sections 4.1, 4.4, 4.6 and 4.7;
- the first round's point in the coupling bench, whose 34 ns release its ramps do not meet at ss_m40 (section 4.1);
- a separate finger pick for the runner-up, which uses the chosen point's counts.
