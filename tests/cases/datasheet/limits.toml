# Limits of the datasheet test run: two corners and one row of each source
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27
params = { vddd = 1.2 }

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -20
res = "wcs"
cap = "wcs"
params = { vddd = 1.08 }

[[spec]]
name = "error_fast_trimmed"
about = "Error after two-point trim, fast range"
figure = "sweep_fast.err_abs_c"
max = 3.0
unit = "C"

[[spec]]
name = "error_fine_model"
about = "Error after two-point trim, fine range, model"
figure = "model.err_fine_abs_c"
max = 2.0
unit = "C"

[[spec]]
name = "ramp_inl"
about = "Ramp integral nonlinearity, fine range"
figure = "ramp.inl_lsb"
max = 1.0
unit = "LSB"

[[spec]]
name = "slope_ratio"
about = "Fine-to-fast ramp slope ratio, mismatch samples"
figure = "ramp.ratio"
min = 3.96
max = 4.04
samples = 3

[[spec]]
name = "logic_bench"
about = "Failed checks of the logic bench"
figure = "logic.failures"
max = 0
corners = ["typ"]
reason = "no corner bears on the RTL bench"

[[spec]]
name = "flow_setup_slack"
about = "Worst setup slack of the routed logic"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["typ"]
reason = "the flow times its own corners"

[[spec]]
name = "error_fine_model_stretch"
figure = "model.err_fine_abs_c"
max = 1.5
unit = "C"
stretch = true
