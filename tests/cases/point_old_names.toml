# ---------------------------------------------------------------------------
# point_old_names.toml : spec point with the earlier rampsink key names
# ---------------------------------------------------------------------------

kit = "sky130"

# ramp and converter
[ramp]
current_ua   = 2.0
cap_ff       = 100.0
span_v       = 0.8
vcap_min_v   = 0.3
vcap_max_v   = 1.0
noise_max_mv = 1.2

# supply
[supply]
vdd_v     = 1.2
vdd_min_v = 1.1
vdd_max_v = 1.4

# distribution array
[array]
branches  = 4
branch_ua = 1.0
unit_ua   = 0.5
ref_ua    = 1.0

# Sizes of the cell rampsink. The unit, the shift and the gate-line
# capacitor come from studies/sink_noise, the cascodes and the cascode-line
# capacitors from studies/sink_first_point; each report gives its runs.
# Provisional until the sizer exists.
[rampsink]
source        = "studies/sink_noise"
unit_device   = "nfet_01v8_lvt"
unit_w        = 1.49
unit_l        = 13.5
casc_device   = "nfet_01v8_lvt"
casc_w        = 12.0
casc_l        = 0.5
output_casc_w = 6.0
cap_device    = "nfet_01v8_lvt"
cap_w         = 5.0
cap_l         = 5.0
cap_fingers   = 140
casc_cap_fingers        = 20
output_casc_cap_fingers = 40
vcasc_shift_v = 0.08

# Bench conditions that stand in for the reference until it exists. The
# cascode lines are driven through the output resistance of a diode-connected
# bias device at about 0.5 uA.
[bench]
bias_source_kohm = 100.0
