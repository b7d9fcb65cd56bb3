# Review cases on the cell rampsink

## 1. Design under test

The cell `rampsink` was rendered by `arorampbias.netlist.rampsink` from `designs/rampbias.toml` as that file stood when these runs were made. Its sizes are provisional. The table below lists the values that were used.

| Part | Device | W (µm) | L (µm) | Count |
|---|---|---|---|---|
| Unit (0.5 µA) | `nfet_01v8_lvt` | 1.5 | 14 | 2 reference, 2 per output, 4 ramp sink, 2 dummies |
| Ramp cascode | `nfet_01v8_lvt` | 8 | 1 | 1 |
| Gate-line capacitor | `nfet_01v8_lvt` | 5 | 5 | 100 fingers |

Every deck feeds the cell as the flatness bench does. An ideal 1 µA source drives `iref`, and the cascode gate `vcasc` is held 0.23 V above the gate line by ideal sources. The schematic netlist was simulated with ngspice 45 and the kit's combined library, with nominal resistors and capacitors. Extraction, mismatch, the reference core and the cascode-bias branch were not part of any run.

The runs need the cell of commit 5662256, before the output cascodes were added, and the study's script and decks of commit 0f0fe14. The decks instantiate that cell's ports, so the script and decks are no longer kept in the tree. All figures below come from the commands below, run in a clone of the project:

```
git checkout 5662256
git checkout 0f0fe14 -- studies/review_cases
make venv
.venv/bin/python studies/review_cases/run.py
```

The commands were run again so when the script and decks left the tree, and every figure of the tables below came out the same. The script runs 44 decks, two at a time with one thread each. Each run has its own folder under `build/studies/review_cases/` (named case, corner, temperature and sequence), which holds the deck as run, the cell netlist, the `.spiceinit` and the log. The tables are written to `build/studies/review_cases/summary.md`. A run fails when ngspice returns an error, when its log reports an error or a failed measurement, or when a figure is missing or not a number. A single case can be run by naming it (`kick`, `drain` or `charge`).

## 2. Case 1: ramp node at 0 V between ramps

### 2.1 Run

The deck `kick.sp` places a 100 fF capacitor on `iramp` and samples it from an ideal 1.0 V source through a switch of 100 Ω. The outputs are held at 0.5 V. The switch is closed at time zero, so the operating point holds the ramp node at 1.0 V and the gate line starts settled. No `.ic` and no lead-in are used. Twenty regular cycles follow, each a 60 ns track and a 34 ns ramp, so the node never falls below 0.33 V. The switch then stays open for 34 ns (steady sequence), 1 µs or 10 µs, while the node falls to below 20 µV in the idle cases. A 60 ns track and the measured ramp follow. Two further runs at tt, 27 °C hold the track after the 10 µs idle for 1 µs and 3 µs.

The ramp current is the capacitor's current when the node passes 0.9 V. The crossing times are counted from the opening of the switch. The input-referred error is the crossing-time difference against the steady sequence of the same corner, multiplied by the steady ramp's mean slope to that threshold. A negative error means that the converter reads the input low.

### 2.2 Results

The table below gives the measured ramp against the steady sequence.

| Corner | Sequence | I_ramp at 0.9 V (µA) | Change (%) | t(0.5 V) (ns) | t(0.3 V) (ns) | Error at 0.5 V (mV) | Error at 0.3 V (mV) |
|---|---|---|---|---|---|---|---|
| tt 27 °C | steady | 1.8956 | 0 | 26.495 | 39.995 | 0 | 0 |
| tt 27 °C | idle 1 µs | 1.9134 | +0.94 | 26.278 | 39.689 | −4.10 | −5.36 |
| tt 27 °C | idle 10 µs | 1.9388 | +2.28 | 25.930 | 39.190 | −10.66 | −14.09 |
| tt 27 °C | idle 10 µs, track 1 µs | 1.9215 | +1.37 | 26.140 | 39.490 | −6.70 | −8.84 |
| tt 27 °C | idle 10 µs, track 3 µs | 1.9050 | +0.50 | 26.370 | 39.810 | −2.36 | −3.24 |
| tt 125 °C | steady | 1.9059 | 0 | 26.503 | 41.547 | 0 | 0 |
| tt 125 °C | idle 1 µs | 1.9217 | +0.83 | 26.313 | 41.274 | −3.58 | −4.60 |
| tt 125 °C | idle 10 µs | 1.9487 | +2.25 | 25.950 | 40.750 | −10.43 | −13.43 |
| ss −40 °C | steady | 1.8791 | 0 | 26.689 | 39.340 | 0 | 0 |
| ss −40 °C | idle 1 µs | 1.8992 | +1.07 | 26.437 | 38.987 | −4.72 | −6.28 |
| ss −40 °C | idle 10 µs | 1.9243 | +2.40 | 26.090 | 38.510 | −11.22 | −14.77 |
| ff 125 °C | steady | 1.9090 | 0 | 26.448 | 41.350 | 0 | 0 |
| ff 125 °C | idle 1 µs | 1.9251 | +0.85 | 26.254 | 41.071 | −3.67 | −4.72 |
| ff 125 °C | idle 10 µs | 1.9523 | +2.27 | 25.890 | 40.540 | −10.55 | −13.71 |

The gate line and the output `iout1` of the same runs are given in the next table. Line voltages are relative to the settled operating point at time zero (0.6295 V at tt, 27 °C). The minimum is taken over the whole run before the measured ramp crosses 0.3 V. "Before track" is the value at the end of the open phase.

| Corner | Sequence | Line minimum (mV) | Line before track (mV) | Line at release (mV) | I_out at release (%) |
|---|---|---|---|---|---|
| tt 27 °C | steady | −1.08 | −1.01 | +0.01 | +0.01 |
| tt 27 °C | idle 1 µs | −2.27 | −1.50 | +0.89 | +0.85 |
| tt 27 °C | idle 10 µs | −2.27 | +0.16 | +2.33 | +2.20 |
| tt 27 °C | idle 10 µs, track 1 µs | −2.27 | +0.16 | +1.45 | +1.37 |
| tt 27 °C | idle 10 µs, track 3 µs | −2.27 | +0.16 | +0.53 | +0.50 |
| tt 125 °C | steady | −1.20 | −1.12 | +0.01 | +0.01 |
| tt 125 °C | idle 1 µs | −2.69 | −1.92 | +0.94 | +0.75 |
| tt 125 °C | idle 10 µs | −2.69 | +0.07 | +2.76 | +2.18 |
| ss −40 °C | steady | −0.98 | −0.92 | +0.01 | +0.01 |
| ss −40 °C | idle 1 µs | −2.01 | −1.24 | +0.87 | +0.98 |
| ss −40 °C | idle 10 µs | −2.01 | +0.23 | +2.05 | +2.28 |
| ff 125 °C | steady | −1.20 | −1.13 | +0.01 | +0.01 |
| ff 125 °C | idle 1 µs | −2.67 | −1.89 | +0.94 | +0.77 |
| ff 125 °C | idle 10 µs | −2.67 | +0.08 | +2.74 | +2.20 |

### 2.3 Reading

The case holds on today's circuit. When the node has sat at 0 V for 10 µs, the line rises by 2.05 mV to 2.76 mV at the next sample, the ramp current is 2.25 % to 2.40 % high, every output is 2.2 % to 2.3 % high, and the ramp reaches 0.3 V early by the equivalent of 13.4 mV to 14.8 mV at the input. After 1 µs of idle the error is 4.6 mV to 6.3 mV, so it depends on the idle time. The kick decays with a time constant of about 2.0 µs, which follows from the three tt, 27 °C runs with a 60 ns, 1 µs and 3 µs track (14.09 mV, 8.84 mV and 3.24 mV). The steady sequence itself moves the line by about −1 mV at the end of each ramp, and that movement is recovered within the 60 ns track.

### 2.4 Capacitor current along the ramp

The steady runs also give the capacitor's current along the ramp, which the next table lists against the DC current of the cell at 1.0 V.

| Corner | DC at 1.0 V (µA) | At 0.9 V (µA) | At 0.4 V (µA) | Mean from release to 0.3 V (µA) |
|---|---|---|---|---|
| tt 27 °C | 1.960 | 1.896 | 1.563 | 1.746 |
| tt 125 °C | 1.971 | 1.906 | 1.357 | 1.677 |
| ss −40 °C | 1.944 | 1.879 | 1.684 | 1.775 |
| ff 125 °C | 1.973 | 1.909 | 1.371 | 1.682 |

The current that discharges the capacitor falls by 10 % to 29 % between 0.9 V and 0.4 V, far more than the 1 % that the specification allows for the DC current over 0.3 V to 1.0 V. The difference is attributed to the cell's own capacitance at `iramp`, which discharges together with the 100 fF and grows as the cascode approaches the edge of saturation. No run of this study isolates that capacitance.

## 3. Case 2: outputs without a cascode

### 3.1 Run

The deck `drain.sp` holds the ramp node at 0.65 V and `iout3` and `iout4` at 0.5 V. Output `iout1` feeds a `pfet_01v8_lvt` diode (W = 8 µm, L = 1 µm) connected to VDD, and VDD is swept from 1.1 V to 1.4 V. Its figure is computed as the line row's figure is, (max − min)/I(1.2 V)/0.3 V. The drain of `iout2` is swept from 0.2 V to 1.4 V by an ideal source. The slope of that sweep is given over the drain window that the diode sees and over 0.3 V to 1.4 V. The branch ratio error is 100·|I_out/(I_ramp/2) − 1| with `iout2` at 0.3 V, 0.5 V and 1.2 V. All 15 corners were run.

### 3.2 Results

The following table gives the output's sensitivity and the branch ratio error.

| Corner | V_SG (V) | Drain window (V) | Diode load (%/V) | Drain window (%/V) | Drain 0.3 to 1.4 V (%/V) | Ratio at 0.3 V (%) | Ratio at 0.5 V (%) | Ratio at 1.2 V (%) |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 0.606 | 0.494 to 0.793 | 7.24 | 7.32 | 7.42 | 0.07 | 1.65 | 6.78 |
| tt 27 °C | 0.484 | 0.616 to 0.915 | 5.83 | 5.93 | 6.25 | 0.32 | 1.26 | 5.47 |
| tt 125 °C | 0.316 | 0.785 to 1.084 | 4.58 | 4.68 | 5.46 | 0.80 | 0.95 | 4.34 |
| ss −40 °C | 0.691 | 0.409 to 0.708 | 7.37 | 7.41 | 7.35 | 0.08 | 1.62 | 6.70 |
| ss 27 °C | 0.569 | 0.532 to 0.831 | 5.87 | 5.94 | 6.20 | 0.34 | 1.24 | 5.40 |
| ss 125 °C | 0.400 | 0.700 to 0.999 | 4.58 | 4.67 | 5.45 | 0.85 | 0.94 | 4.29 |
| ff −40 °C | 0.522 | 0.578 to 0.877 | 7.19 | 7.32 | 7.49 | 0.06 | 1.67 | 6.86 |
| ff 27 °C | 0.400 | 0.700 to 0.999 | 5.82 | 5.95 | 6.30 | 0.30 | 1.28 | 5.53 |
| ff 125 °C | 0.233 | 0.868 to 1.167 | 4.59 | 4.71 | 5.48 | 0.75 | 0.97 | 4.39 |
| sf −40 °C | 0.746 | 0.355 to 0.654 | 7.67 | 7.68 | 7.42 | 0.09 | 1.62 | 6.76 |
| sf 27 °C | 0.622 | 0.478 to 0.777 | 6.04 | 6.09 | 6.25 | 0.34 | 1.25 | 5.45 |
| sf 125 °C | 0.453 | 0.647 to 0.946 | 4.69 | 4.76 | 5.47 | 0.81 | 0.94 | 4.33 |
| fs −40 °C | 0.463 | 0.637 to 0.936 | 7.06 | 7.21 | 7.42 | 0.05 | 1.67 | 6.81 |
| fs 27 °C | 0.342 | 0.759 to 1.058 | 5.72 | 5.86 | 6.25 | 0.30 | 1.28 | 5.48 |
| fs 125 °C | 0.177 | 0.923 to 1.222 | 4.51 | 4.64 | 5.46 | 0.78 | 0.97 | 4.35 |

### 3.3 Reading

The case holds at −40 °C and 27 °C on every process corner. With the diode load, an output moves 5.72 %/V to 7.67 %/V against the specification's 5 %/V, and the worst is sf, −40 °C. At 125 °C the figure is 4.51 %/V to 4.69 %/V. The branch ratio error with the output at 1.2 V is 5.40 % to 6.86 % at −40 °C and 27 °C, which exceeds the specification's 5 %, while it stays at or below 1.67 % at 0.5 V and 0.85 % at 0.3 V. The error is smallest at 0.3 V, which is attributed to the ramp sink's own units sitting below the cascode at a drain voltage near 0.3 V. Note that a line bench that holds the outputs at fixed voltages, as the other benches do, measures only the supply dependence of the reference and cannot see this effect.

## 4. Case 3: charging the gate line at start-up

### 4.1 Run

The deck `charge.sp` takes its operating point with no reference current, so the gate line starts at 0 V. The 1 µA steps on in 1 ns at time zero. The outputs are held at 0.5 V and the ramp node at 0.65 V, and the cascode gate follows the line by 0.23 V through ideal sources. The run lasts 100 µs. Each current's settling time is the last time that it leaves the band of ±5 % around its value at 100 µs. Every final current was above half its nominal value. All 15 corners were run.

### 4.2 Results

The table below gives the settling times.

| Corner | Final line (V) | Line at 90 % (µs) | Outputs (µs) | Ramp (µs) | Worst (µs) |
|---|---|---|---|---|---|
| tt −40 °C | 0.649 | 6.69 | 11.56 | 11.57 | 11.57 |
| tt 27 °C | 0.629 | 7.33 | 12.51 | 12.55 | 12.55 |
| tt 125 °C | 0.604 | 8.13 | 13.56 | 13.57 | 13.57 |
| ss −40 °C | 0.672 | 6.79 | 11.78 | 11.80 | 11.80 |
| ss 27 °C | 0.653 | 7.45 | 12.77 | 12.78 | 12.78 |
| ss 125 °C | 0.629 | 8.29 | 13.89 | 14.08 | 14.08 |
| ff −40 °C | 0.626 | 6.60 | 11.34 | 11.36 | 11.36 |
| ff 27 °C | 0.606 | 7.22 | 12.25 | 12.26 | 12.26 |
| ff 125 °C | 0.579 | 7.97 | 13.23 | 13.22 | 13.23 |
| sf −40 °C | 0.620 | 6.63 | 11.40 | 11.41 | 11.41 |
| sf 27 °C | 0.601 | 7.26 | 12.32 | 12.30 | 12.32 |
| sf 125 °C | 0.575 | 8.02 | 13.30 | 13.31 | 13.31 |
| fs −40 °C | 0.677 | 6.76 | 11.72 | 11.74 | 11.74 |
| fs 27 °C | 0.658 | 7.41 | 12.70 | 12.70 | 12.70 |
| fs 125 °C | 0.633 | 8.24 | 13.81 | 13.81 | 13.81 |

### 4.3 Reading

The case does not hold for the array alone. The slowest corner is ss, 125 °C at 14.1 µs, and ss, −40 °C takes 11.8 µs, so the array is slower when hot rather than when cold. That leaves about 6 µs of the specification's 20 µs. The real start-up also includes the start-up of the reference core and its start-up leg, the PMOS copy, the cascode-bias branch and the supply ramp of the start-up bench, none of which is built or was simulated. The case can therefore return once the core exists.

## 5. Limits of these runs

Every run used the schematic netlist and ideal reference, cascode bias, switch and output sources. Today's cell connects the gate-line capacitor straight to `iref`, without the series resistor described in arorampbias architecture, section 3.5. A resistor there would change the results of cases 1 and 3. Mismatch, the extracted netlist, the comparator and the charge injection of a real sampling switch were not simulated.
