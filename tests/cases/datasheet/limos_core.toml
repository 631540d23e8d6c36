# Core configuration of the datasheet test run
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "slope_ratio_core"
about = "Fine-to-fast ramp slope ratio of the drawn core"
figure = "core_ramp.ratio"
min = 3.96
max = 4.04
