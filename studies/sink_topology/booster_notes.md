## 7. Analysis

This section is written by hand from the tables above. The study's report appends it after the generated sections.

### 7.1 Result

No attempt meets the rows, so the gain-boosted cascode is not kept, and the study stops at three attempts. The best attempt is attempt 3 on the degenerated sink. It holds DC flatness with a wide margin, misses the slope row at four of the seven corners and misses the noise row at every corner. Its booster draws more current than the budget leaves for it. The table below compares it with the limits at 1.2 V.

| Row | Limit | Attempt 3, worst | Corner |
|---|---|---|---|
| ramp_slope | 1 % | 2.83 % | fs_125 |
| ramp_flatness | 1 % | 0.016 % | fs_125 |
| ramp_noise | 1.2 mV | 2.65 mV | sf_m40 |
| Booster supply from `vdd` | about 2 µA to 3 µA | 2.90 µA to 3.35 µA | sf_m40, fs_125 |
| Least phase margin | | 56° at 6.8 MHz | ss_125, node held at 1 V |

Over 1.1 V to 1.4 V at fs_125 the slope moves from 2.51 % to 3.44 %, noise stays between 1.67 mV and 1.72 mV and the booster draws 3.31 µA to 3.42 µA. The bench's reference current is the stand-in's ideal 1 µA. With the reference's worst-corner factor of 1.34 (architecture, section 3.6) the booster's 3.35 µA becomes about 4.5 µA.

### 7.2 What limits the slope

The slope of attempt 3 follows the voltage at which the loop holds the sink node. V_x at 0.3 V is 0.254 V at fs_125 (2.83 %), 0.236 V at ff_125 (1.90 %), 0.212 V at ss_125 (1.60 %), 0.202 V at sf_125 (1.30 %) and 0.141 V to 0.187 V at the cold and typical corners (0.38 % to 0.88 %). In a scratch run of the ramp bench with the ideal booster of the lead's probes on the same degenerated sink and 2/0.5 cascode (not committed), the slope was 0.34 % to 0.36 % at V_x = 0.15 V, 0.69 % to 0.73 % at 0.20 V and 0.24 % to 0.26 % at 0.12 V, at ss_125 and sf_125. The 12/0.5 cascode read 1.11 % to 1.24 % in that run, as in the lead's probe, which is why attempts 2 and 3 drive a 2/0.5 cascode.

The target is the reference gate's resistor drop plus the offset of the ratioed PMOS pair. That offset is not the weak-inversion n·U_T·ln K. It is 0.09 V at sf_m40 and 0.20 V at fs_125 for attempt 3, because the fast PMOS corners put the narrow pair in a different inversion level than the slow ones. A target that rises by 0.11 V from cold to hot fast PMOS costs the cascode its headroom at the bottom of the ramp exactly where the channel is already near triode.

The second limit is bandwidth. With 56° to 73° of margin the loop's unity-gain frequency is 4.5 MHz to 9.7 MHz, well under the 25 MHz of a 40 ns ramp. The loop therefore takes most of a ramp to take hold of the sink node, and the capacitor current overshoots by 1.3 % to 2.4 % in the first 15 ns. The sink node is heavy. Each 8/4 µm unit near the edge of saturation carries 56 fF of drain capacitance at V_DS = 0.1 V and 27 fF at 0.15 V (device tables, ss, 125 °C, 0.5 µA), so the four ramp units put 110 fF to 220 fF on V_x before the booster's own sense devices. Attempt 1 ran uncompensated at 14 MHz to 36 MHz and oscillated while the ramp node was held (phase margin −2° at ss_125), which is why its ramp figures read tens of percent.

### 7.3 Noise

Within the loop's bandwidth the booster's input-referred noise appears on the sink node, and the sink node's capacitance turns it into ramp current that rises with frequency up to the loop's unity-gain frequency. The noise bench shows it as a hump in the drain-current density near the unity-gain frequency. A scratch noise run of attempt 2 at ss_125 (not committed) read 0.47 µV/√Hz to 0.50 µV/√Hz on V_x from 100 kHz to 10 MHz. That noise is set by the fold sinks and the PMOS source at the output, divided by the pair's single-ended transconductance of a few µS.

The degenerated sink without a booster read 1.11 mV to 1.13 mV in the lead's probes, so the booster's share must stay under about 0.45 mV. With 130 fF on the sink node and the ramp's sinc² weighting, that asks for an input-referred density near 60 nV/√Hz, about eight times lower than attempt 2. Attempt 3 doubled the pair's current, raised V_x and lowered the worst noise from 9.01 mV to 2.65 mV. In weak inversion the density falls only as the square root of the current, so an eightfold reduction asks for some sixty times the current unless the sink node's capacitance falls as well. That is far beyond the 2 µA to 3 µA of the budget, and beyond the 10 µA that architecture section 3.5 gives for the booster's speed alone.

### 7.4 Supply current and phase margin

The booster's current from `vdd` at every corner run is given in the tables of sections 2 to 4. Attempt 1 draws 2.01 µA to 2.04 µA, attempt 2 draws 1.96 µA to 2.22 µA and attempt 3 draws 2.90 µA to 3.35 µA at 1.2 V. Attempts 2 and 3 hold 50° to 73° of phase margin in every condition of section 5, and the least margin lies with the ramp node held through the switch, as in track and in the noise bench. With the node on the capacitor alone the cascode cannot change its current at low frequency, so the loop gain at 1 kHz is only −9 dB to +24 dB and peaks at 23 dB to 37 dB a decade or two higher. With the node held, the peak is 26 dB to 39 dB.

### 7.5 Plain sink

The booster's bias and fold units are copies of the degenerated unit. On the plain sink's gate line they carry two to three times their current, so the booster draws 5.93 µA to 8.61 µA and holds V_x at 0.23 V to 0.30 V. With the sized 12/0.5 cascode that leaves no headroom at the bottom of the ramp at 125 °C, and the slope reads 27 % to 43 %. This run shows the booster out of its design point, and it says nothing about a booster matched to the plain unit, which was not built.

### 7.6 What was not run

The plain sink was run with attempt 3 only. The corners are the seven of the brief, not all fifteen, and the supply's ends were run at each sink's worst slope corner only. Mismatch of the pair, which moves the target by its offset, was not simulated. Every run is on the schematic netlist with the bench stand-in, with ngspice's resistor model and so without the card's temperature coefficient (architecture, section 2.1).
