# rampsink noise sizing

## 1. Chosen point

The study sizes the unit of `rampsink`, the cascode shift and the gate-line capacitor for the two rows that the kit's noise sets against each other: the input-referred ramp noise (at most 1.2 mV) and the ramp current change over 0.3 V to 1.0 V (at most 1 %). The chosen point is the one whose smaller margin of the two rows is largest at the 125 °C corners. Its sizes are in the table below. The cascodes and the cascode-line capacitors keep the sizes of `studies/sink_first_point`.

| Part | Before | Chosen |
|---|---|---|
| Unit (`nfet_01v8_lvt`, W/L in µm) | 1.56/13.5 | 1.49/13.5 |
| Cascode shift above the gate line | 0.08 V | 0.08 V |
| Gate-line capacitor (5/5 µm fingers) | 140 | 140 |

The table below compares the chosen point with the starting point, which is the cell of `studies/sink_first_point`. The study's own figures are on the schematic, with the noise bench's band from 1 Hz and the kit-resistor correction, and are the worst of tt, ss, ff, sf and fs at 125 °C. The extracted figures are the worst of all 15 corners, printed by `signoff run signoff/rampbias.toml` with the bench of that time, whose band started at 1 kHz, for the chosen point in the run of `.ci/run` on a clean clone of commit 43199fe, and for the starting point in a clean clone of commit 8c71aa4, the last commit with the starting unit. Today's extracted figures are in `doc/rampsink.md`, section 3.

| Figure | Starting point, study | Chosen, study | Starting point, extracted | Chosen, extracted |
|---|---|---|---|---|
| Ramp noise (mV) | 1.1707 (ff_125) | 1.1578 (ff_125) | 1.1668 (ff_125) | 1.1539 (ff_125) |
| White-only noise (mV) | 1.1393 (ff_125) | 1.1261 (ff_125) | 1.1395 (ff_125) | 1.1263 (ff_125) |
| Ramp current change (%) | 0.899 (ss_125) | 0.941 (ss_125) | 0.879 (ss_125) | 0.920 (ss_125) |
| Smaller margin (%) | 2.4 | 3.5 | 2.8 | 3.8 |
| Ramp slope, own row (%) | 5.23 (sf_125) | 5.59 (sf_125) | 5.05 (sf_125) | 5.45 (sf_125) |

The chosen point gains 1.1 points of noise margin and gives up 4 points of flatness margin. The smaller margin, which the noise row sets at both points, rises from 2.4 % to 3.5 %. The own row `ramp_slope`, which no point of `studies/sink_first_point` met, moves from 5.05 % to 5.45 % on the extracted cell. The study records the slope of its four leading points and does not pick by it, because every point with more noise margin has a lower gm/ID and so leaves the cascode less room at 0.3 V (section 2.4). The sink-topology study is to address that row.

The gate line keeps its 140 fingers. They are the fewest whose worst noise lies within 0.005 mV of the 280-finger figure (1.1578 mV against 1.1545 mV). Seventy fingers give 1.1638 mV.

The margin is small. The benches feed `iref` from a noiseless source, and the simple beta multiplier of the design review added 0.36 mV to 0.38 mV in quadrature at 125 °C (Design review of the architecture, section R13). Added to 1.158 mV, 0.37 mV gives about 1.22 mV, over the limit. The gate line's series resistor of that section is therefore needed before the noise row can hold with the real reference.

## 2. Findings

### 2.1 Noise against flatness

The table below gives, for each W/L ratio of the grid, the point with the largest smaller margin over every length and shift run at that ratio. The full grid is in `points.md`, section 1.

| Nominal W/L | Best point (W/L in µm, shift) | Worst noise (mV) | Worst flatness (%) | Smaller margin (%) |
|---|---|---|---|---|
| 0.085 | 1.7/20, 0.08 V | 1.0993 | 1.366 | −36.6 |
| 0.10 | 2/20, 0.10 V | 1.1534 | 1.017 | −1.7 |
| 0.105 | 1.68/16, 0.10 V | 1.1581 | 0.956 | 3.5 |
| 0.11 | 1.49/13.5, 0.08 V | 1.1578 | 0.941 | 3.5 |
| 0.1156 | 1.56/13.5, 0.08 V | 1.1707 | 0.899 | 2.4 |
| 0.13 | 1.76/13.5, 0.08 V | 1.2036 | 0.846 | −0.3 |

A lower W/L lowers the sink's gm/ID and with it the noise, and raises its V_dsat, which takes the headroom that flatness needs at 0.3 V. The two rows therefore hold together only between W/L of about 0.105 and 0.1156, and nowhere with more than 3.5 % margin on both (Design review of the architecture, section R3). At W/L of 0.085 the noise is 1.06 mV to 1.11 mV, but no shift brings the flatness under 1.36 %.

### 2.2 Shift

At every unit the noise rises with the shift, and so does the white-only figure. At the chosen unit the worst noise goes from 1.1310 mV at 0.04 V to 1.1818 mV at 0.14 V, and the white-only figure from 1.0972 mV to 1.1534 mV. The flatness is best between 0.08 V and 0.12 V. Below 0.06 V the cascode is too close to triode at 0.3 V, and above 0.12 V the sink's drain approaches its V_dsat. The study did not isolate why the white noise rises with the shift.

### 2.3 Gate-line capacitor

The table below gives the chosen unit and shift over the gate-line capacitor. Removing the capacitor raises the weighted figure by 0.094 mV and moves the white-only figure by only 0.003 mV, because the line's noise lies below 1/T (about 25 MHz) and reaches the ramp at full weight (Design review of the architecture, section R2). Without the capacitor the row fails at every unit that `points.md` lists in section 2.

| Fingers | Worst noise (mV) | Worst white-only (mV) |
|---|---|---|
| 0 | 1.2520 | 1.1230 |
| 70 | 1.1638 | 1.1254 |
| 140 | 1.1578 | 1.1261 |
| 210 | 1.1556 | 1.1264 |
| 280 | 1.1545 | 1.1266 |

### 2.4 Length and ramp slope

At a fixed W/L a longer unit gives more noise, not less. At W/L 0.11 and 0.08 V the worst noise is 1.1578 mV at L = 13.5 µm, 1.1628 mV at 16 µm, 1.1684 mV at 18 µm and 1.1749 mV at 20 µm. The study did not run lengths below 13.5 µm, because a shorter unit holds less gate area and the units are already under the area that the mismatch rows need (`doc/design_review.rst`, R11).

The ramp bench was run for the four leading points and the starting point. The leading points read 5.59 % to 8.03 % worst against 5.23 % for the starting point, all at sf_125. The two leading points at 0.10 V read 7.86 % and 8.03 %, the two at 0.08 V 5.59 % and 5.85 %.

## 3. Method

### 3.1 Runs

Every figure of sections 1 and 2 that is marked as the study's comes from one command, run with the noise bench's band from 1 Hz and the kit-resistor correction of its post-script:

    .venv/bin/python studies/sink_noise/study.py

The command deletes build/studies/sink_noise/, runs ngspice 45 on the kit's combined model library, seven runs at a time with one thread each, and writes `points.md` (generated, committed with the study) and build/studies/sink_noise/results.json. It makes 1,705 runs. Run on a copy of commit bc9e095 with the 1 Hz band and the correction in place, which the next commit holds, it took 21 minutes on an 8-core machine that ran other jobs at the same time, wrote the committed `points.md`, and ended by reporting that `designs/rampbias.toml` holds the chosen point. At commit 38f5977, with the band from 1 kHz, the same command chose the same point, with a worst noise of 1.1542 mV against 1.1578 mV from 1 Hz. Each run has its own folder with the project's bench unchanged behind a header with the kit's `.lib` for the process, `.temp` and `.param vdd = 1.2`, the rendered cell (`arorampbias.netlist.cell_netlist` for the candidate point), its own bench bias file, a copy of the bench stand-in and the kit's spinit on one thread (`arorampbias.ngspice.spiceinit`). Each run goes through the package's runner, `arorampbias.ngspice.simulate`, which stops the study on an ngspice error or a faulting log. The noise runs are read by the bench's own post-script, `arorampbias.post.noise`, as `signoff` reads them.

### 3.2 Stages

The study runs in the stages of the table below.

| Stage | Points | Benches | Corners |
|---|---|---|---|
| Grid | 24 units (L of 13.5, 16, 18 and 20 µm, W/L of 0.085, 0.10, 0.105, 0.11, 0.1156 and 0.13) at 6 shifts (0.04 V to 0.14 V), 140 fingers | flatness, noise | tt, ss, ff, sf, fs at 125 °C |
| Gate-line capacitor | the 4 grid points of most margin and the starting point, each at 0, 70, 140, 210 and 280 fingers | flatness, noise | 125 °C |
| Ramp slope | the 4 leading points, each at its fingers, and the starting point | ramp | 125 °C |
| Every corner | the chosen point and the starting point | flatness, noise | all 15 |

The widths are W/L × L on a 0.01 µm step. The lengths stop at 20 µm because the kit's `nfet_01v8_lvt` has no model bin past 20.2 µm. A point's margin is the smaller of (1.2 mV − noise)/1.2 mV and (1 % − flatness)/1 %, with each figure the worst at the 125 °C corners and the limits read from `signoff/rampbias.limits.toml`. For each leading point the study keeps the fewest fingers whose worst noise lies within 0.005 mV of the least on its ladder, and the chosen point is the leading point of most margin at its kept fingers.

## 4. What was not run

The study ran the schematic netlist only, in the flatness, noise and ramp benches. The following were not run:

- the extracted netlist, which `signoff run` judges at all 15 corners;
- the compliance and coupling benches, which `signoff run` ran on the chosen point;
- the −40 °C and 27 °C corners, except for the chosen and the starting point in the last stage;
- the ramp bench for any point other than the four leading points and the starting point;
- the noise of the reference, the series resistor of the gate line and its precharge;
- mismatch samples, supplies other than 1.2 V, and the resistor and capacitor corners;
- units shorter than 13.5 µm, W/L between the grid's steps, shifts between its 0.02 V steps;
- cascodes other than 12/0.5 µm for the ramp and 6/0.5 µm for the outputs, and capacitor fingers other than 5/5 µm.
