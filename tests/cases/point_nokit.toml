# ---------------------------------------------------------------------------
# point_nokit.toml : spec point for the netlist tests
# ---------------------------------------------------------------------------

kit = "nokit"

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
source                           = "studies/sink_first_point"
unit_device                      = "nfet_01v8_lvt"
unit_w                           = 1.56
unit_l                           = 13.5
cascode_device                   = "nfet_01v8_lvt"
cascode_w                        = 40.0
cascode_l                        = 1.0
output_cascode_w                 = 20.0
capacitor_device                 = "nfet_01v8_lvt"
capacitor_w                      = 5.0
capacitor_l                      = 5.0
gate_capacitor_fingers           = 140
cascode_capacitor_fingers        = 40
output_cascode_capacitor_fingers = 60
cascode_shift_v                  = 0.04

# Bench conditions that stand in for the reference until it exists. The
# cascode lines are driven through the output resistance of a diode-connected
# bias device at about 0.5 uA.
[bench]
bias_source_kohm = 100.0
