# Output cascodes on the cell rampsink, cases worked by simulation

## 1. Design under review

The cell `rampsink` is the distribution array of the block `rampbias`. Today each 1 µA output is two 0.5 µA units whose drains go straight to the port, and only the 2 µA ramp sink has a cascode. The proposed change gives each output its own `nfet_01v8_lvt` cascode. Its gate is on the shared cascode line `vcasc`, its source on the output's own unit drains and its drain at the port. The cascode has the ramp cascode's length and half its width, so it runs at the same current density. The change also adds to the ports table that `iramp` must stay at or above 0.3 V between ramps.

The cell was rendered by `arorampbias.netlist.rampsink` from the spec point. The spec point changed while this review was under way, and every figure below comes from the point in the next table, which the review script copied once and used for all its runs. Exploratory runs on the earlier point (ramp cascode 8/1, shift 0.23 V) were discarded and are not reported.

| Part | Device | W (µm) | L (µm) | Count |
|---|---|---|---|---|
| Unit (0.5 µA) | `nfet_01v8_lvt` | 1.56 | 13.5 | 2 reference, 2 per output, 4 ramp sink, 4 dummies |
| Ramp cascode | `nfet_01v8_lvt` | 40 | 1 | 1 |
| Output cascode, proposed | `nfet_01v8_lvt` | 20 | 1 | 1 per output |
| Gate-line capacitor finger | `nfet_01v8_lvt` | 5 | 5 | 140 |
| Cascode shift above the gate line | | | | 0.04 V |

Three cells were simulated. The cell "today" is the rendered netlist unchanged. The cell "proposed" is that netlist with the output units moved to their own nodes `outsink1` to `outsink4` and the four output cascodes added, which the review script derives from the rendered text. The cell "split" is the proposed cell with the output cascodes' gates on a separate port `vcascout`, so that the ramp cascode has `vcasc` to itself. It is the candidate fix for the faults of sections 5 to 7 and is not part of the proposal.

Every bench feeds `iref` with an ideal 1 µA, as the project's flatness bench does. The cascode line follows the gate line plus the 0.04 V shift. In the DC benches that shift is an ideal source. In the transient benches the line is driven through the impedance of the future bias branch, modelled either as a resistance `r_casc` (50 kΩ or 100 kΩ) or as a diode-connected device at 0.5 µA whose small-signal resistance is `r_casc`. The diode model sinks any current but sources at most 0.5 µA. In the split cell, `vcascout` has a second branch of the same kind. Outputs that feed loads use a `pfet_01v8_lvt` diode (W = 8 µm, L = 1 µm) to VDD.

## 2. Runs

The runs need the cell of commit e6b50b8, which had no output cascodes, and the study's script and decks of commit 0f0fe14. The script derives the proposed and split cells from that cell's netlist, so it runs on no later cell, and the script and decks are no longer kept in the tree. All figures come from the commands below, run in a clone of the project.

```
git checkout e6b50b8
git checkout 0f0fe14 -- studies/output_cascode_review
make venv
.venv/bin/python studies/output_cascode_review/run.py
```

The command runs 463 decks. The commands were run again so when the script and decks left the tree, and every figure of the tables below came out the same but one: the least worst-case ratio error of today's cell with the ramp node at 0.3 V is 7.69 % (sf, 125 °C), which the earlier runs had given as 7.70 %. The table carries the figure of the later run. The script runs two decks at a time, each ngspice 45 with one thread, on the kit's combined library. Each run has its own folder under `build/studies/output_cascode_review/`, named by case, cell, corner and variant, which holds the deck as run, the cell netlist, the `.spiceinit` and the log. The tables are written to `summary_all.md` in that folder, and every figure to `results_all.json`. A single case named on the command line, for example `line`, writes `summary_line.md` and `results_line.json` instead. A run fails, and no table is written, when ngspice returns an error, when its log reports an error or a failed measurement, or when a figure is missing or not a number. The mismatch runs use the kit's `tt_mm` section with fixed seeds 1 to 40. The transient decks use Gear integration, because the trapezoidal rule rang at the 0.1 % level on the currents of the ideal sources.

The decks are listed in the next table.

| Deck | What it does |
|---|---|
| `headroom.sp` | DC sweeps of the ramp node, of one output's drain and of VDD with a diode load |
| `line.sp` | AC capacitance of the cascode line and of one output at 1 MHz |
| `step.sp` | Output drain steps of 0.3 V to 1.2 V in 10 ns and back, ramp node held at 0.65 V |
| `ramp.sp` | Sampled ramp on 100 fF after ten regular cycles, with an optional output step in the measured ramp |
| `supply.sp` | VDD step of 50 mV in 1 ns and back, all outputs on diode loads |
| `startup.sp` | Gate line and cascode line charged from 0 V, VDD ramped in 1 µs or 10 µs |
| `mismatch.sp` | One mismatch sample with all outputs at 0.3 V, 0.5 V and 1.2 V |

## 3. Headroom and range

### 3.1 Run

The deck `headroom.sp` was run for both cells at all 15 corners. It sweeps the ramp node from 0.3 V to 1.0 V, sweeps the drain of `iout2` from 0.1 V to 1.4 V with the ramp node at 0.65 V and again with it at 0.3 V, and sweeps VDD from 1.1 V to 1.4 V with `iout1` on the diode load. The ratio error is 100·|I_out/(I_ramp/2) − 1|. The floor is the drain voltage at which the output falls 5 % below its share.

### 3.2 Results

The next table gives the ranges over the 15 corners.

| Figure | Today | Proposed | Limit |
|---|---|---|---|
| Ratio error, output at 0.3 V (%) | 0.91 to 2.22 | 0.20 to 0.55 | 5 |
| Ratio error, output at 0.5 V (%) | 2.63 to 4.01 | 0.07 to 0.09 | 5 |
| Ratio error, output at 1.1 V (%) | 5.68 to 8.67 | 0.15 to 0.18 | 5 |
| Ratio error, output at 1.2 V (%) | 6.16 to 9.44 | 0.18 to 0.22 | 5 |
| Ratio error, output at 1.4 V (%) | 7.13 to 10.98 | 0.24 to 0.28 | 5 |
| Ratio error, ramp at 0.3 V, output 0.3 V to 1.4 V, worst (%) | 7.69 to 11.21 | 0.47 to 0.79 | 5 |
| Output unit V_DS with the output at 0.3 V (V) | 0.300 | 0.183 to 0.250 | |
| Ramp unit V_DS with the ramp node at 0.3 V (V) | 0.183 to 0.250 | 0.183 to 0.250 | |
| Output floor for 5 % error (V) | 0.133 to 0.197 | 0.139 to 0.209 | 0.3 |
| Diode-load drain at VDD = 1.1 V (V) | 0.355 to 0.923 | 0.356 to 0.927 | |
| Line sensitivity with the diode load (%/V) | 4.64 to 7.87 | 0.32 to 0.53 | 5 |
| Ramp current change, 0.3 V to 1.0 V (%) | 0.34 to 0.67 | 0.34 to 0.67 | 1 |

### 3.3 Finding

The case holds. With an output at 0.3 V the output's units sit at the same V_DS as the ramp sink's units at 0.3 V (0.183 V at cold corners to 0.250 V at 125 °C), and the output still delivers its share within 0.55 %. The worst corners are the hot ones, with 0.55 % at ss 125 °C, not the cold ones. The 5 % floor lies 91 mV to 161 mV below the 0.3 V compliance limit. The lowest drain that a diode load gives is 0.356 V (sf, −40 °C, VDD = 1.1 V). The line sensitivity falls from 4.64 %/V to 7.87 %/V today to 0.32 %/V to 0.53 %/V, and the ratio error at VDD from up to 10.98 % to at most 0.28 %. At the current spec point today's cell misses the ratio row at every corner and the line row at every −40 °C and 27 °C corner, so the case for the change is stronger than the probe quoted in the proposal suggests.

## 4. Capacitance of the cascode line and of the outputs

### 4.1 Run

The deck `line.sp` drives the cascode line with 1 V at 1 MHz while the outputs are held, then drives the outputs while the line is held. It was run for both cells at tt 27 °C, ss −40 °C, sf −40 °C, ff 125 °C and ss 125 °C, with all four outputs at 0.3 V, 0.5 V and 1.2 V.

### 4.2 Results

The next table gives the ranges over the five corners. The schematic netlist has no drain or source areas, so junction capacitance is not included.

| Figure | Outputs at 0.3 V | Outputs at 0.5 V | Outputs at 1.2 V |
|---|---|---|---|
| Cascode line, today (fF) | 58.9 to 61.4 | 58.9 to 61.4 | 58.9 to 61.4 |
| Cascode line, proposed (fF) | 208.5 to 358.7 | 182.0 to 186.8 | 175.7 to 183.6 |
| One output, today (fF) | 9.1 to 21.3 | 1.99 to 3.09 | 1.00 to 1.08 |
| One output, proposed (fF) | 19.6 to 91.4 | 9.0 to 11.0 | 7.4 to 7.9 |

### 4.3 Finding

The change triples the capacitance of the cascode line and makes it depend on the output voltages, because the four output cascodes work near the edge of saturation when their outputs are low. Each output port gains about 7 fF, which is small against the gate of the diode load it feeds. These figures explain the interaction of section 5 and are not faults in themselves.

## 5. Output steps coupled into the cascode line

### 5.1 Run

The deck `step.sp` holds the ramp node at 0.65 V and `iout2` at 0.5 V and steps `iout1` from 0.3 V to 1.2 V in 10 ns at 0.1 µs and back at 2.1 µs. The ramp error is the charge that the change of the ramp current would move on 100 fF within 40 ns of the edge, one ramp, given as a voltage. It is the error of a conversion whose ramp starts at the edge. The settling time is the time for the ramp current to come back within 0.1 % of its value before the edge. The proposed cell with 100 kΩ was run at all 15 corners. The other variants were run at tt 27 °C, ss −40 °C, sf −40 °C, ff 125 °C and ss 125 °C. The variant "three" steps `iout1`, `iout3` and `iout4` together while `iout2` is watched. The variant "from 0.5 V" steps from 0.5 V instead of 0.3 V.

### 5.2 Results

The next table gives the figures for the rising and the falling edge as ranges over the corners run.

| Cell, line drive | Corners | Line (mV) | Ramp current peak (%) | Other output peak (%) | Ramp error (mV) | Settling (ns) |
|---|---|---|---|---|---|---|
| Today, 100 kΩ | 5 | −0.06 to +0.06 | 0.07 to 0.12 | 0.15 to 0.46 | 0.10 to 0.32 | 0 to 11 |
| Proposed, 100 kΩ | 15 | −24.6 to +29.8 | 7.4 to 12.7 | 7.5 to 13.6 | 11.6 to 15.1 | 74 to 88 |
| Proposed, 50 kΩ | 5 | −20.5 to +23.6 | 6.6 to 12.7 | 6.7 to 13.6 | 9.5 to 11.1 | 49 to 59 |
| Proposed, diode at 100 kΩ | 5 | −25.6 to +27.9 | 7.5 to 12.7 | 7.6 to 13.6 | 11.4 to 16.0 | 70 to 95 |
| Proposed, 100 kΩ, from 0.5 V | 5 | −14.7 to +15.4 | 5.1 to 6.9 | 5.1 to 7.1 | 7.2 to 10.2 | 70 to 73 |
| Proposed, 100 kΩ, three outputs | 5 | −62.1 to +95.4 | 18.4 to 34.3 | 18.5 to 36.6 | 29.1 to 47.5 | 88 to 118 |
| Split, 100 kΩ each | 5 | −0.10 to +0.10 | 0.14 to 0.20 | 10.3 to 19.7 | 0.35 to 0.62 | 32 to 37 |

Two decoupling capacitors on the shared line were run at tt 27 °C with 100 kΩ, as the next table shows.

| Capacitor on `vcasc` | Line (mV) | Ramp current peak (%) | Other output peak (%) | Ramp error (mV) | Settling (ns) |
|---|---|---|---|---|---|
| None | −20.1 to +22.4 | 7.7 to 9.5 | 7.8 to 9.6 | 12.0 to 13.5 | 75 to 80 |
| 2 pF | −2.6 to +2.6 | 1.0 to 1.2 | 1.0 to 1.3 | 1.9 to 2.0 | 22 to 24 |
| 10 pF | −0.5 to +0.6 | 0.22 to 0.28 | 0.23 to 0.28 | 0.42 to 0.51 | 13 to 14 |

### 5.3 Finding

This is a fault of high severity. An output cascode's gate-drain and channel capacitance couples every drain step of its output into the shared cascode line, which the future bias branch drives at 50 kΩ to 100 kΩ. One output stepping by 0.9 V moves the line by 18 mV to 30 mV and the ramp current by up to 12.7 % for about 80 ns, which puts an error of 11.6 mV to 15.1 mV on a ramp that runs at the time. The specification allows 1.2 mV rms of ramp noise. Today's cell gives 0.10 mV to 0.32 mV for the same step. Halving the drive resistance lowers the error only to 9.5 mV to 11.1 mV, and a step that starts at 0.5 V still gives 7.2 mV to 10.2 mV. Three outputs stepping together give 29 mV to 47 mV.

Giving the ramp cascode a line of its own, as the split cell does, brings the ramp error back to 0.35 mV to 0.62 mV. A 10 pF capacitor on the shared line does about as well at tt 27 °C (0.42 mV to 0.51 mV), but costs about 60 fingers of the gate-line capacitor, taking the least capacitance of 23.55 pF for 140 fingers from rampsink first point, section 1, and delays the line's start-up (section 9).

## 6. Outputs disturbing each other

The same runs show a second fault, of medium severity. With the proposed cell, a step on one output moves every other output by 7.5 % to 13.6 % for about 80 ns, against 0.15 % to 0.46 % today. The split cell does not cure this, because the four outputs still share `vcascout` (10.3 % to 19.7 %). A block biased from one output therefore sees its bias glitch whenever another block's output moves. A decoupling capacitor on the outputs' line would reduce it, as the 2 pF and 10 pF rows of section 5.2 show for the shared line (1.0 % to 1.3 % and 0.23 % to 0.28 %). The combination of the split line with a capacitor on `vcascout` was not run.

## 7. Supply steps through the diode loads

### 7.1 Run

The deck `supply.sp` puts all four outputs on diode loads, holds the ramp node at 0.65 V and steps VDD from 1.2 V to 1.25 V in 1 ns and back. It was run for the three cells with 100 kΩ at the five corners of section 5. The other-output figure there is the whole port current, which includes the current that charges the port capacitance when the node moves with VDD, so it is not listed.

### 7.2 Results

The next table gives the figures for both edges as ranges over the five corners.

| Cell | Line (mV) | Ramp current peak (%) | Ramp error (mV) | Settling (ns) |
|---|---|---|---|---|
| Today | −0.01 to +0.01 | 0.01 to 0.03 | 0.01 to 0.08 | 0 |
| Proposed | −4.6 to +4.7 | 3.5 to 3.8 | 2.15 to 3.01 | 48 to 52 |
| Split | −0.03 to +0.03 | 0.02 to 0.05 | 0.07 to 0.15 | 0 |

### 7.3 Finding

This is a fault of medium severity. An output on a diode load follows VDD, so a supply step moves all four output cascode drains at once and couples into the shared line. A 50 mV step in 1 ns puts 2.15 mV to 3.01 mV on a ramp, against 0.01 mV to 0.08 mV today, which is above the 1.2 mV noise limit. The split line removes it (0.07 mV to 0.15 mV).

## 8. Ramp transient

### 8.1 Run

The deck `ramp.sp` samples 1.0 V onto 100 fF through a switch of 100 Ω and lets the cell discharge it in ten regular cycles of 60 ns track and 34 ns ramp, then a 60 ns track and the measured ramp. It was run at tt 27 °C, ss −40 °C and ff 125 °C with an ideal line (1 Ω) and with 100 kΩ. With 100 kΩ, `iout1` was held at 0.3 V or 1.2 V, or stepped between them 10 ns after the measured ramp began. The step error is the crossing-time change against the same sequence without the step, multiplied by the mean slope to that threshold.

### 8.2 Results

The next table gives the crossing of 0.3 V with an ideal line.

| Corner | t(0.5 V), both cells (ns) | t(0.3 V), both cells (ns) | I at 0.9 V, both cells (µA) |
|---|---|---|---|
| tt 27 °C | 30.471 | 43.877 | 1.6567 |
| ss −40 °C | 30.907 | 43.924 | 1.6328 |
| ff 125 °C | 30.129 | 45.896 | 1.6791 |

The next table gives the figures with 100 kΩ. The output peak is the largest change of `iout2` during the measured ramp. The falling step was run for the proposed cell only, and the blank cells were not run.

| Corner | Cell | Step error at 0.5 V, rising (mV) | Step error at 0.5 V, falling (mV) | Step error at 0.3 V, rising (mV) | Line peak in a ramp (mV) | Output peak in a ramp without a step (%) | Mean change of the output (%) |
|---|---|---|---|---|---|---|---|
| tt 27 °C | today | +0.00 | | −0.13 | 25.0 | 0.044 | +0.0004 |
| tt 27 °C | proposed | −10.73 | +12.35 | −6.47 | 20.0 | 2.21 | −0.071 |
| tt 27 °C | split | −0.02 | | −0.27 | 25.0 | 0.046 | +0.0005 |
| ss −40 °C | today | −0.03 | | −0.16 | 21.4 | 0.060 | +0.0007 |
| ss −40 °C | proposed | −11.22 | +12.89 | −7.98 | 18.0 | 2.51 | −0.069 |
| ss −40 °C | split | −0.06 | | −0.33 | 21.4 | 0.061 | +0.0008 |
| ff 125 °C | today | +0.02 | | −0.14 | 35.5 | 0.031 | +0.0013 |
| ff 125 °C | proposed | −11.28 | +12.67 | −2.75 | 25.5 | 3.37 | −0.050 |
| ff 125 °C | split | +0.02 | | −0.25 | 35.5 | 0.030 | +0.0014 |

### 8.3 Finding

With an ideal line the change does not alter the ramp. Both cells cross 0.5 V and 0.3 V at the same times to the picosecond, as the ramp path is unchanged. An output step inside a real ramp gives the error that section 5 predicts, −11.3 mV to +12.9 mV at the 0.5 V threshold with the proposed cell against at most 0.06 mV for the other two.

The runs show a further fault, of low severity. The ramp's own falling drain moves the line by 18 mV to 36 mV in every ramp, in every cell, and with the proposed cell this now reaches the outputs. Each output moves by 2.2 % to 3.4 % during each ramp, and its mean current falls by 0.05 % to 0.07 %. Today and with the split line the outputs move by at most 0.06 %.

A related observation lies outside the change. With 100 kΩ on the line, the ramp cascode's own coupling moves the 0.3 V crossing by the equivalent of −10.0 mV to +14.0 mV (today's cell) against an ideal line, and lowers the current at 0.9 V by 3.3 % to 4.6 %. The proposed cell's larger line capacitance reduces the crossing shift to −8.5 mV to +11.5 mV. The bias branch will need decoupling for the ramp cascode whether or not the change is made.

## 9. Start-up

### 9.1 Run

The deck `startup.sp` takes its operating point with no reference current and no cascode bias, so the gate line and the cascode line both start at 0 V. The reference current and the shift step on in 1 ns, and the line is driven by the diode model at 0.5 µA and 100 kΩ. VDD rises from 0 V to 1.2 V in 1 µs or 10 µs, the outputs feed diode loads and the ramp node is held at 0.65 V. Each current's settling time is the last time it leaves ±5 % of its value at 100 µs. The line's lag is its distance from the value that the bias branch sets. Both cells were run at all 15 corners with both rise times, the split cell with the 10 µs rise, and the proposed cell with a 10 pF capacitor on the line at the five corners of section 5.

### 9.2 Results

The next table gives the ranges over the corners run.

| Cell | VDD rise | Gate line 90 % (µs) | Cascode line 90 % (µs) | Line within 1 mV of its branch (µs) | Later lag (mV) | Outputs and ramp settled (µs) |
|---|---|---|---|---|---|---|
| Today | 1 µs | 8.81 to 11.01 | 8.66 to 10.80 | 0.03 | 2.3 to 3.0 | 15.12 to 18.43 |
| Today | 10 µs | 8.81 to 11.01 | 8.66 to 10.80 | 0.03 | 2.3 to 3.0 | 15.12 to 18.43 |
| Proposed | 1 µs | 8.83 to 11.02 | 8.69 to 10.84 | 0.07 to 0.99 | 4.8 to 8.9 | 15.18 to 18.45 |
| Proposed | 10 µs | 8.83 to 11.02 | 8.68 to 10.84 | 0.41 to 2.35 | 4.1 to 8.7 | 15.18 to 18.45 |
| Split | 10 µs | 8.83 to 11.02 | 8.67 to 10.81 | 0.03 | 2.3 to 3.0 | 15.18 to 18.45 |
| Proposed, 10 pF | 10 µs | 8.91 to 11.03 | 12.95 to 13.76 | 18.84 to 22.02 | 1.0 | 15.19 to 18.42 |

### 9.3 Finding

The case holds. The cascode line charges from 0 V to its branch within 2.35 µs even with five gates on it, far sooner than the gate line, which takes 8.8 µs to 11.0 µs to reach 90 %. The outputs and the ramp settle 0.06 µs later than today at most, the worst being 18.45 µs at ss 125 °C against the 20 µs limit. Every final current was above half its nominal value, so nothing stays off. The line lags its branch by up to 8.9 mV while VDD rises, when the output cascodes leave triode, against 3.0 mV today. A 10 pF capacitor on the line leaves the current settling unchanged but keeps the line more than 1 mV from its branch until 18.8 µs to 22.0 µs. The 1.5 µs margin at ss 125 °C is a property of the current gate-line capacitor and not of the change, and it does not include the reference core, which is not built.

## 10. Ramp node below its floor between ramps

### 10.1 Run

The second item of the change says that `iramp` must stay at or above 0.3 V between ramps. The deck `ramp.sp` was run with an ideal line at tt 27 °C, ss −40 °C and ff 125 °C with the open phase of the ten regular cycles lengthened from 34 ns to 40 ns, 48 ns and 56 ns, so that each cycle ends below 0.3 V as it would when the switch returns to track a comparator delay after the trip. The error is the crossing-time change of the measured ramp against the 34 ns sequence, multiplied by the mean slope.

### 10.2 Results

The next table gives the lowest node voltage of the cycles and the error on the measured ramp. The node takes about 44 ns to 46 ns to reach 0.3 V, so the 56 ns cycles spend about 10 ns to 12 ns below it.

| Corner | Open phase (ns) | Floor of the cycles (V) | Error at 0.5 V (mV) | Error at 0.3 V (mV) |
|---|---|---|---|---|
| tt 27 °C | 34 | 0.443 | 0 | 0 |
| tt 27 °C | 40, 48, 56 | 0.350, 0.259, 0.211 | +0.00, +0.00, +0.00 | −0.02, −0.02, −0.02 |
| ss −40 °C | 34 | 0.450 | 0 | 0 |
| ss −40 °C | 40, 48, 56 | 0.357, 0.249, 0.192 | +0.00, +0.00, −0.02 | +0.00, +0.00, −0.02 |
| ff 125 °C | 34 | 0.438 | 0 | 0 |
| ff 125 °C | 40, 48, 56 | 0.355, 0.285, 0.241 | +0.00, −0.02, −0.02 | +0.00, −0.02, −0.02 |

### 10.3 Finding

The statement holds and is on the safe side. A node that dips to 0.19 V for about 12 ns in every cycle moves the next ramp by 0.02 mV at most. The ports table could therefore say that the node may pass below 0.3 V for the comparator's delay but must not be left open, since the error reported with the proposal came from a node left at 0 V for 10 µs. That long idle was not run again at the current spec point.

## 11. Branch mismatch

### 11.1 Run

The deck `mismatch.sp` was run for both cells at tt −40 °C, 27 °C and 125 °C with seeds 1 to 40, with all outputs at 0.3 V, 0.5 V and 1.2 V and the ramp node at 0.65 V. The sigma is taken over the 40 samples of 100·(I_a/I_b − 1) for the pairs out1/out2, out2/out3, out3/out4 and out4/out1, and of the ramp against out1 scaled by one half.

### 11.2 Results

The next table gives the worst pair at each temperature over the three output voltages.

| Corner | Today, worst pair (%) | Proposed, worst pair (%) | Today, ramp/out1 (%) | Proposed, ramp/out1 (%) |
|---|---|---|---|---|
| tt −40 °C | 1.380 to 1.414 | 1.376 to 1.386 | 1.015 to 1.109 | 1.112 to 1.113 |
| tt 27 °C | 1.168 to 1.189 | 1.152 to 1.161 | 0.870 to 0.935 | 0.930 to 0.932 |
| tt 125 °C | 0.996 to 1.008 | 0.967 to 0.979 | 0.750 to 0.793 | 0.783 to 0.785 |

### 11.3 Finding

The case holds. The output cascodes add no measurable mismatch, and the worst sigma is 1.386 % against the 1.5 % limit, slightly lower than today's 1.414 %. With 40 samples a sigma estimate carries a standard error of about 11 %, so the margin at −40 °C is within the estimate's own spread. That margin belongs to the units and not to the change.

## 12. Parasitics that the layout can make worse

### 12.1 Run

The deck `step.sp` was run at tt 27 °C with 100 kΩ and a capacitor from `iout1` to `vcasc` of 5 fF and 20 fF, standing for an output track routed beside the cascode line.

### 12.2 Results

The next table gives the figures of both edges.

| Coupling | Line (mV) | Ramp current peak (%) | Other output peak (%) | Ramp error (mV) |
|---|---|---|---|---|
| None | −20.1 to +22.4 | 7.7 to 9.5 | 7.8 to 9.6 | 12.0 to 13.5 |
| 5 fF | −34.3 to +39.2 | 13.0 to 16.8 | 13.2 to 17.0 | 18.9 to 24.7 |
| 20 fF | −72.0 to +88.7 | 23.0 to 38.2 | 23.1 to 38.6 | 32.6 to 63.0 |

### 12.3 Finding

This is a fault of medium severity that the layout decides. The cascode line must now reach five cascodes spread over the array, and every femtofarad between it and an output track adds to the coupling of section 5. At 5 fF the ramp error rises from 13.5 mV to 24.7 mV. The output ports each gain about 7 fF of cascode capacitance (section 4), which is harmless against their diode loads. The junction capacitance of the W = 20 µm cascode drains and the tracks from the unit drains to the cascodes are absent from the schematic and need the extracted netlist.

## 13. Findings

The next table lists the faults that the runs show, with the fix that the runs support.

| Finding | Case | Numbers | Severity | Suggested fix |
|---|---|---|---|---|
| An output step reaches the ramp through the shared cascode line | Sections 5 and 8 | 11.6 mV to 15.1 mV ramp error for one 0.9 V step at 100 kΩ, 29 mV to 47 mV for three outputs, against 0.10 mV to 0.32 mV today | High | Give the ramp cascode its own line and bias branch (0.35 mV to 0.62 mV), or decouple the shared line by about 10 pF (0.42 mV to 0.51 mV at tt 27 °C) |
| Outputs disturb each other | Section 6 | 7.5 % to 13.6 % on the other outputs for about 80 ns, 10.3 % to 19.7 % with a split line, against 0.15 % to 0.46 % today | Medium | Decouple the outputs' own line, 10 pF giving 0.23 % to 0.28 % at tt 27 °C on the shared line |
| Supply steps reach the ramp through the diode loads | Section 7 | 2.15 mV to 3.01 mV for 50 mV in 1 ns, against 0.01 mV to 0.08 mV today | Medium | The split line (0.07 mV to 0.15 mV) |
| Each ramp modulates every output | Section 8 | 2.2 % to 3.4 % peak per ramp and −0.05 % to −0.07 % mean, against at most 0.06 % today | Low | The split line (at most 0.06 %) |
| Output tracks beside the cascode line add to the coupling | Section 12 | 18.9 mV to 24.7 mV ramp error at 5 fF, 32.6 mV to 63.0 mV at 20 fF | Medium | The split line, and a layout rule that shields the cascode lines from output tracks |

The following cases held. The output compliance of 0.3 V holds with 0.20 % to 0.55 % ratio error and 91 mV to 161 mV of margin to the 5 % floor. The line sensitivity with a diode load is 0.32 %/V to 0.53 %/V, and the ratio error at any output voltage from 0.3 V to 1.4 V is at most 0.79 %. Start-up of the cascode line takes at most 2.35 µs, the currents settle by 18.45 µs and nothing stays off. The ramp with an ideal line is unchanged. The ramp node may dip to 0.19 V for about 12 ns without effect. Mismatch is unchanged at 1.386 % worst.

## 14. What was not run

The extracted netlist was not simulated, as none exists for the change. The noise row, the total supply current and mismatch at corners other than tt were not run. The future bias branch was modelled by a resistance or an ideal exponential diode, not by its devices. The split cell was run only for the step, ramp, supply and start-up cases, and its `vcascout` line was not observed at start-up. The split line with a capacitor on `vcascout`, a capacitor on the line at corners other than tt 27 °C in the step case, outputs held at 0 V by a disabled load and the ramp node left at 0 V for 10 µs were not run.
