# ---------------------------------------------------------------------------
# point_garbled.toml : spec point for the netlist tests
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
branches  = 
branch_ua = = 1.0 [[
