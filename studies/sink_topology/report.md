# Sink topology of rampsink

## 1. Chosen topology

The ramp sink and every branch of the distribution array are degenerated. Each 0.5 µA `nfet_01v8_lvt` unit of the reference diode, the outputs and the ramp sink stands on its own `res_high_po` resistor of 0.35/99.54 µm (100 kΩ, a 50 mV drop) to ground, and the dummies stand on none. The units are 10/2.5 µm and run near weak inversion (gm/ID about 19 at 125 °C). The ramp cascode is 4/0.5 µm, the output and reference cascodes 2/0.5 µm, and both cascode lines sit 0.27 V above the gate line. The sizer gives these sizes (`point["sink"] = {"topology": "degenerated"}`, the 50 mV drop and the small cascodes being the topology's defaults), and section 2 gives the sizer call of each candidate.

The chosen sink meets every row of the cell on the schematic at all 15 corners except the project's own row `ramp_slope`. The table below gives its worst figures beside those of the plain cell that the sign-off path keeps.

| Row | Limit | Plain cell, worst | Corner | Chosen sink, worst | Corner |
|---|---|---|---|---|---|
| `ramp_flatness` | 1 % | 0.939 % | ss_125 | 0.234 % | fs_125 |
| `ramp_noise` | 1.2 mV | 1.163 mV | ff_125 | 1.109 mV | sf_125 |
| `ramp_slope` (own) | 1 % | 7.611 % | sf_125 | 1.756 % | ff_125 |
| `ramp_repeat` (own) | 1.56 mV | 0.032 mV | sf_125 | 0.011 mV | sf_125 |
| `output_share` (own) | 5 % | 0.852 % | ss_125 | 0.301 % | fs_125 |
| `output_line` (own) | 5 %/V | 0.540 %/V | ss_m40 | 0.238 %/V | ss_125 |
| `output_to_ramp` (own) | 1.56 mV | 0.189 mV | ss_125 | 0.026 mV | fs_125 |
| `output_to_output` (stretch) | 1 % | 0.093 % | ss_m40 | 0.083 % | fs_125 |

The plain cell's figures are over the seven corners of the study's first stage, and the chosen sink's over all 15. The chosen sink's `ramp_slope` is 0.92 % to 0.95 % at −40 °C, 1.12 % to 1.17 % at 27 °C and 1.71 % to 1.76 % at 125 °C, so the row is met only at −40 °C. It stays printed as unmet in `signoff/pending` with this best figure and the attempts of section 3.

The degenerated sink is not drawn yet. The layout writer draws the plain sink only and refuses a degenerated design, so `designs/rampbias.toml` keeps `topology = "plain"` and the signed-off cell is the plain one (`plan:layout:sink_topology`).

## 2. Candidates

The candidates of the plan (Architecture of arorampbias, section 3.5) were each sized by the sizer at the same noise limit, 1.2 mV less the sizer's 5 % margin, and run in the benches flatness, ramp, compliance, coupling and noise on the schematic. The gain-boosted cascode was designed and run in a study of its own (section 6), because the sizer and the cell template do not draw a booster. The table below gives each candidate's worst figures over the seven corners ss_125, ff_125, sf_125, fs_125, tt_27, ss_m40 and sf_m40, its extra supply current and its estimated area (MOS gate area plus resistor body area, `tables.md`, section 5).

| Candidate | Point | Slope (%) | Flatness (%) | Noise (mV) | Extra supply (µA) | Area (µm²) |
|---|---|---|---|---|---|---|
| Plain, most even margin (signed-off cell) | unit 1.81/16.5, cascode 12/0.5, shift 0.10 V | 7.611 | 0.939 | 1.163 | 0 | 5,684 |
| Plain, least slope | unit 1.9/16.5, cascode 12/0.5, shift 0.09 V | 6.376 | 0.907 | 1.172 | 0 | 5,785 |
| Degenerated, wide cascode | unit 8/2 over 150 kΩ, cascode 8/0.5, shift 0.19 V | 2.512 | 0.353 | 0.968 | 0 | 4,936 |
| Degenerated, small cascode, 75 mV | unit 8/2 over 150 kΩ, cascode 4/0.5, shift 0.23 V | 1.876 | 0.360 | 0.961 | 0 | 4,404 |
| Degenerated, small cascode, 50 mV (chosen) | unit 10/2.5 over 100 kΩ, cascode 4/0.5, shift 0.27 V | 1.756 | 0.234 | 1.109 | 0 | 6,320 |
| Gain-boosted cascode on the degenerated sink, best attempt | booster of section 6, cascode 2/0.5 | 2.83 | 0.016 | 2.65 | 2.90 to 3.35 | not estimated |

Every passive candidate misses `ramp_slope` alone, and the ranking by rows missed and then by the worst slope puts the 50 mV sink first. The two best were run at all 15 corners, where their worst figures are those of the seven corners. The degenerated candidates draw no current beyond the plain cell's, since the branches keep their currents, and the booster's least phase margin is 56° at 6.8 MHz (section 6). The area is the sum of W·L of every device and is not a layout area. The 50 mV sink is larger than the 75 mV one because its units grow to 10/2.5 µm and its gate-line capacitor to 191 fingers, which the sizer needs for the line's noise share with the smaller degeneration.

## 3. Attempts on ramp_slope

The table below lists every attempt on `ramp_slope`, in the form of the sizing study's attempts table. Bench figures are from the seven corners or, for the two best, all 15.

| Attempt | Point | Worst ramp_slope (%) | Corner | Worst ramp_flatness (%) | Corner | Source |
|---|---|---|---|---|---|---|
| 1. Plain sink, the sizer's cell | unit 1.81/16.5, cascode 12/0.5, shift 0.10 V | 7.611 | sf_125 | 0.939 | ss_125 | study, seven corners |
| 2. Plain sink, least slope within noise and flatness | unit 1.9/16.5, cascode 12/0.5, shift 0.09 V | 6.376 | sf_125 | 0.907 | ss_125 | study, seven corners |
| 3. Degenerated sink, wide cascode | unit 8/2 over 150 kΩ, cascode 8/0.5, shift 0.19 V | 2.512 | ff_125 | 0.353 | fs_125 | study, seven corners |
| 4. Small cascode over the degenerated sink | unit 8/2 over 150 kΩ, cascode 4/0.5, shift 0.23 V | 1.876 | fs_125 | 0.360 | fs_125 | study, 15 corners |
| 5. The same at a 50 mV drop | unit 10/2.5 over 100 kΩ, cascode 4/0.5, shift 0.27 V | 1.756 | ff_125 | 0.234 | fs_125 | study, 15 corners |
| 6. The same at a 25 mV drop | 50 kΩ under each unit | not run | | | | sizer: no point within the noise bound |
| 7. Gain-boosted cascode, mirror load | booster attempt 1, cascode 12/0.5 | 48.31 | ss_125 | 0.061 | fs_125 | booster study |
| 8. Gain-boosted cascode, PMOS source load | booster attempt 2, cascode 2/0.5 | 2.68 | sf_m40 | 0.047 | sf_m40 | booster study |
| 9. The same with twice the pair's current | booster attempt 3, cascode 2/0.5 | 2.83 | fs_125 | 0.016 | fs_125 | booster study |

Attempts 1 and 2 show that the plain sink cannot approach the row: the noise row fixes its gm/ID near 7.5 at 125 °C, which leaves the cascode 0.05 V to 0.06 V at the bottom of the ramp (section 4). Attempt 3 moves the sink's saturation voltage into a resistor, which carries no excess noise, and attempts 4 and 5 take the small cascode and the smaller drop that the benches favour. At 25 mV the sizer found no point within its noise bound, because the quietest point it tried (a 10/5 µm unit, cascode 4/0.5 µm) reads 1.180 mV by its tables against the bound of 1.140 mV. Attempt 7 oscillated with the ramp node held, and attempts 8 and 9 held the sink node but missed the noise row by more than a factor of two (section 6).

## 4. Headroom at 125 °C

The table below gives the DC stack at the bottom of the ramp (V_cap = 0.3 V) at ss_125, from the sizer's tables (`headroom.md`, which gives every hot corner).

| Point | V_x (V) | Resistor drop (V) | Unit V_DS (V) | Unit V_dsat (V) | Cascode V_DS (V) | Cascode V_dsat (V) |
|---|---|---|---|---|---|---|
| Plain | 0.242 | 0 | 0.242 | 0.232 | 0.058 | 0.069 |
| Degenerated, 75 mV | 0.180 | 0.075 | 0.105 | 0.065 | 0.120 | 0.084 |
| Degenerated, 50 mV (chosen) | 0.184 | 0.050 | 0.134 | 0.066 | 0.116 | 0.084 |

At gm/ID near 7.5 the plain unit needs 0.23 V, so the cascode is in triode at 0.3 V and near it up to 0.4 V, and its channel charge changes the port's capacitance along the ramp. The degenerated unit runs at gm/ID near 19 and saturates in weak inversion at about 4 U_T (0.14 V at 125 °C), so V_x falls by about 0.06 V and the cascode gets 0.11 V to 0.12 V at 0.3 V. That is still only 3.4 U_T, and at 0.35 V only 4.9 U_T. The review of the degenerated sink (Design review, section 9, R26) split the remaining 2.9 % change of the capacitor's current at ss_125 into 0.53 % from the units' current as V_x falls 7.8 mV, 1.4 % from charge drawn on the sink side of the cascode, and 0.93 % from the ramp node's capacitance rising from 1.4 fF to 2.4 fF. A weak-inversion cascode fully saturated at 0.35 V needs about 0.17 V, and a unit saturated at 4 U_T needs 0.14 V, so a passive stack needs about 0.31 V plus any resistor drop, more than the 0.35 V less 0.3 V that the row's last segment leaves. At −40 °C U_T is 20 mV, and the chosen sink meets the row.

Lowering the drop below 50 mV frees headroom, but the resistor's share of the noise then falls too little to pay for the unit's channel noise, as attempt 6 shows. The booster holds V_x, but its own noise on the sink node, which carries 110 fF to 220 fF of unit drain capacitance, and its bandwidth under the ramp's 25 MHz, cost more than it gains (section 6).

## 5. Degeneration resistor

The poly resistor comparison (`resistors.md`, run by `resistors.py`) compares `res_xhigh_po`, `res_high_po` and `res_generic_po` at 100 kΩ. All three give 4kT/R, about 1/3.1 of the noise per volt of headroom of the kit's channel, so noise does not separate them. `res_high_po` at 0.35 µm matches a 100 kΩ pair to 0.50 % by the model card's coefficients (0.51 % in 200 Monte Carlo pairs), against 3.00 % for `res_xhigh_po` at 0.35 µm and 1.24 % for `res_generic_po`. Its footprint is 86 µm² a resistor. ngspice applies its temperature coefficient (+504 ppm/K), while it drops that of `res_xhigh_po` (−2467 ppm/K on the card, Design review, R27). The chosen sink therefore takes `res_high_po`, and the sizer's pair σ of the degenerated unit adds the resistor's share, gm'R·σ_R over 1 + gm'R, to the channel's.

## 6. Gain-boosted cascode

The booster study (`booster.md` and `booster_notes.md`, run by `booster_study.py` at 2a09158) drew a folded-cascode booster with a PMOS input pair from kit devices, biased from the gate line through degenerated array units and from `vcasc`, with a `vdd` port. Its sense input is the sink node and its output drives the ramp cascode's gate. It ran on a degenerated sink of 8/4 µm units over 100 kΩ of `res_xhigh_po` at the seven corners, with the loop measured by Middlebrook's double injection with the 100 fF capacitor on the ramp node and with the node held. None of the three attempts met the rows, so the candidate was not kept. The best attempt held flatness at 0.016 % and 56° to 73° of phase margin at 4.5 MHz to 9.7 MHz, but read 2.83 % on `ramp_slope` (fs_125) and 1.71 mV to 2.65 mV of noise, and drew 2.90 µA to 3.35 µA from `vdd`, above the 2 µA to 3 µA that the supply budget leaves for it. The target that the pair's offset sets for V_x rises 0.11 V from cold to hot fast PMOS corners, which takes the cascode's headroom where it is shortest, and the loop is too slow to hold the sink node in the first 15 ns of a ramp (+1.3 % to +2.4 %).

## 7. Sizer against the benches

The sizer's predictions for each candidate are in `tables.md`, section 2. For the plain cell they read within 0.5 point of the bench on slope and 3 % low on noise. For the degenerated sink at 75 mV the slope prediction reads 1.74 % against the bench's 1.88 %, but it ranks the drops the wrong way round, 1.78 % at 50 mV against 1.74 % at 75 mV, where the benches read 1.76 % and 1.88 %. The 50 mV drop was therefore chosen from the benches and is the sizer's default for the degenerated sink (`CHOSEN_DROPS_V`). The noise prediction of the degenerated sink reads 6 % to 10 % low (0.900 mV against 0.961 mV at 75 mV, 1.003 mV against 1.109 mV at 50 mV), more than the sizer's 5 % margin. The resistor's share agrees with the bench's corrected body noise within 0.5 %, so the difference lies in the channel and cascode shares, which were not traced further. The noise row holds with 7.6 % margin on the bench.

## 8. Runs

Every figure of sections 1 to 4 and 7 comes from the commands below, each run in the project's ngspice runner with one thread a run and a folder for each run under `build/studies/sink_topology/`.

| Command | Commit | What it gives | Time |
|---|---|---|---|
| `.venv/bin/python studies/sink_topology/study.py --candidates plain,plain_slope,degenerated,degenerated_small,degenerated_50mv --jobs 5`, then the same with `--reuse` | 11b018d, then 0692958 | `tables.md`, `results.json` | about 12 minutes for the 255 runs at 11b018d; the run at 0692958 sized again and kept every run, whose input files were unchanged |
| `.venv/bin/python studies/sink_topology/headroom.py` | 4559d39 | `headroom.md` | about 6 minutes, sizer only |
| `.venv/bin/python studies/sink_topology/resistors.py` | 020135a | `resistors.md`, `resistors.json` | 56 s, 30 runs |
| `.venv/bin/python studies/sink_topology/booster_study.py` | 2a09158 | `booster.md`, `booster.json` | 16 minutes |

`make study-topology` repeats the first command. Attempt 6 is the sizer's refusal when the same command at 4b18290 sized a candidate `degenerated_25mv`, which was then dropped from the list, and the 25 mV sink was not run in the benches. The sink-topology runs are on the schematic with the benches' stand-in bias and an ideal reference current. The extracted layout, the mismatch bench, the supply bench, the start-up leg and R_s were not run for any degenerated candidate, and the booster was not run at the eight other corners or with the pair's mismatch.
