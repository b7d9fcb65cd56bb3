# ---------------------------------------------------------------------------
# rampbias.toml : default spec point of the ramp bias
# ---------------------------------------------------------------------------

# Requirements only; python -m arorampbias size writes the cells' sizes
kit = "sky130"

# ramp and converter
[ramp]
current_ua       = 2.0
cap_ff           = 100.0
span_v           = 0.8
vcap_min_v       = 0.3
vcap_max_v       = 1.0
noise_max_mv     = 1.2
flatness_max_pct = 1.0

# ramp sink: plain, degenerated or boosted (the cascode's gate driven by
# an amplifier)
[sink]
topology = "plain"

# supply
[supply]
vdd_v     = 1.2
vdd_min_v = 1.1
vdd_max_v = 1.4

# distribution array; sigma of every branch pair, judged from sigma_samples
[array]
branches      = 4
branch_ua     = 1.0
unit_ua       = 0.5
ref_ua        = 1.0
sigma_max_pct = 1.5
sigma_samples = 40

# Bench conditions that stand in for the reference until it exists. The
# cascode lines are driven through the output resistance of a diode-connected
# bias device at about 0.5 uA.
[bench]
bias_source_kohm = 100.0

[rampsink]
unit_w = 1.81
