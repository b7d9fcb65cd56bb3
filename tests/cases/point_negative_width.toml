# ---------------------------------------------------------------------------
# point_negative_width.toml : spec point for the netlist tests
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

# Sizes of the cell rampsink. Source: studies/sink_first_point (its report
# gives the runs). Provisional until the sizer exists.
[rampsink]
source        = "studies/sink_first_point"
unit_device   = "nfet_01v8_lvt"
unit_w        = -1.5
unit_l        = 14.0
casc_device   = "nfet_01v8_lvt"
casc_w        = 8.0
casc_l        = 1.0
cap_device    = "nfet_01v8_lvt"
cap_w         = 5.0
cap_l         = 5.0
cap_fingers   = 100
vcasc_shift_v = 0.23
