# rampsink first point

Every figure in this report comes from one command, run in /work/main:

    .venv/bin/python studies/sink_first_point/study.py

It runs ngspice 45 on the kit's combined model library, two runs at a time and one thread per run. Each run has its own folder under build/studies/sink_first_point/, and the command writes the tables below to tables.md and every figure to results.json in that folder. The whole study takes 160 runs and about 10 minutes. All figures are from the schematic netlist that `arorampbias.netlist.rampsink` renders for each point, in the flatness bench's circuit, with an ideal 1 µA into `iref` and the cascode gate at the gate line plus an ideal shift.

## 1. Chosen point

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
2. The cascode length stays at 1 µm. The width starts at 10 µm and is doubled while each doubling lowers the worst-corner flatness by at least 0.05 percentage points. The rule stops at 40 µm, because 80 µm gains only 0.036 points and doubles the cascode's channel capacitance on the ramp node (section 7.1).
3. The shift is the one with the least worst-corner flatness among the shifts whose branch ratio error stays within the specification's 5 % at every corner. At the chosen unit and cascode the least flatness falls at 0.04 V whether or not the ratio is held.
4. The capacitor has 5 µm × 5 µm fingers, and its finger count is the least even count that holds the gate line's kT/C share at 0.1 mV at every 125 °C corner, taking the capacitance per finger at the corner where it is least.

## 2. Why the provisional point failed

The provisional point (unit 1.5/14, cascode 8/1, shift 0.23 V, 100 fingers) reads 0.354 % to 1.295 % and misses the limit at every 125 °C corner, as the table below shows. The loss lies at the low end of the ramp and not in the output resistance. At 125 °C the current changes by 0.98 % to 1.08 % between 0.3 V and 0.4 V and by only 0.20 % to 0.21 % between 0.4 V and 1.0 V, and R_out (0.5 V to 0.8 V) is 365 MΩ to 371 MΩ. The 8/1 cascode runs at 2 µA in moderate inversion, with a V_dsat of 0.13 V at 125 °C (0.064 V for the chosen 40/1 cascode), and the 0.23 V shift sets V_x to 0.36 V at the top of the range. At V_cap = 0.3 V only 0.018 V is left across the cascode, which then works in triode, and V_x falls by 0.08 V to 0.282 V, where the sink is 0.05 V above its V_dsat at 125 °C. A wider cascode in weak inversion with a shift near zero shares the 0.3 V between the two devices, which is what the scan in section 4 does.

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

## 3. Unit

Four units of about 21 µm² were run, with L = 12.5, 13.0, 13.5 and 14.0 µm and W = 21 µm² / L rounded to 0.01 µm. The sink's gm/ID is read from the operating point of the first sink unit at V_cap = 0.65 V. It depends on V_x as well as on W/L, because the sink works close to its V_dsat, so each unit is read at the cascode and shift that section 4 picked for it. The table below gives gm/ID and the gate-line voltage V_GS at all 15 corners.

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

## 4. Cascode and shift

Every unit was run with cascodes of 10, 20, 40, 80 and 160 µm at L = 1 µm, and the chosen unit also with 40 µm at L = 0.5 µm and 1.5 µm. Each point was run at all 15 corners with the shift stepped from −0.04 V to 0.12 V in 0.01 V steps. The scan renders the cell with two capacitor fingers, because the capacitor carries no DC current. At the chosen point the study checks that 100 fingers give the same flatness and gm/ID to within 0.001 at every corner, and it stops otherwise. The table below gives each point at its own best shift (rule 3 of section 1). V_x, the cascode's V_DS and the ramp-node capacitance C_ramp are read at V_cap = 0.3 V.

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

## 5. Gate-line capacitor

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

## 6. Chosen point at every corner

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

## 7. Open findings

### 7.1 Ramp-node capacitance near 0.3 V

At V_cap = 0.3 V the cascode leaves saturation and the ramp node sees its channel and the sink node. The small-signal capacitance of the cell's ramp port at 100 kHz is 179 fF to 192 fF at 125 °C for the chosen point and 16 fF at 1.0 V, against 122 fF to 127 fF and 3.4 fF for the provisional point. The ramp's own capacitor is 100 fF. The flatness row is a DC figure and does not see this, and the schematic has no drain junction capacitance (the devices carry no ad, as, pd or ps). The effect on the ramp's slope near the bottom of its range needs a transient bench on the extracted cell, which this study did not run. This loading is the reason the cascode width is held at 40 µm rather than taken to the widest point run.

### 7.2 The flatness bench still holds the old shift

The flatness bench sets `vcasc_shift` to 0.23 V, and the sign-off runs it unchanged. The study runs the chosen sizes in the bench with that shift as well, and they read 0.584 % to 1.363 % and miss the limit at every 125 °C corner (1.281 % to 1.363 %, worst at ss_125), because the cascode is again in triode at the low end. The bench's shift must become 0.04 V. Until it does, the project test `test_flatness_bench_follows_the_spec_point` fails, because it compares the bench's shift with the spec point's. The study does not edit the bench.

### 7.3 Branch ratio margin at −40 °C

The sink's V_x at V_cap = 0.65 V is 0.19 V to 0.26 V, and at V_cap = 0.3 V it lies only 0.027 V to 0.048 V above the sink's V_dsat, while the outputs sit at 0.5 V. The ramp sink therefore copies 2.6 % to 4.0 % less current per unit than an output, against the specification's 5 %. The margin is 1 point at −40 °C, and a higher shift would widen it at the cost of flatness at 125 °C (section 4). The figure is read from operating points in this study's deck and is not the supply bench's figure.

## 8. What was not run

The study ran only the schematic, DC and small-signal analyses listed above. The following were not run:

- the noise bench or any `.noise` analysis, so the sink's own noise at gm/ID = 8 and the kT/C share are taken from the relations above and not from a simulated ramp-noise figure, and the noise run with the gate-line capacitor removed is still open;
- the extracted netlist, the layout and the sign-off command;
- mismatch samples, the resistor corners, other supply voltages and the crossed corners;
- a transient ramp, so the effect of section 7.1 on timing is unknown;
- the reference and its low-voltage bias branch, since the reference current and the shift are ideal sources;
- the degenerated and gain-boosted sink topologies;
- units of other gate areas, cascode lengths other than 0.5, 1.0 and 1.5 µm, and cascode widths other than 10 to 160 µm in doublings.
