# Whole-circuit configuration of the datasheet test run
include = "tests/cases/datasheet/limits.toml"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 3.3
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vddd = 1.2 }

[[spec]]
name = "underflow_flag"
about = "The logic reports UDF at -20 C"
figure = "underflow.udf"
min = 1
at = { temp = -20 }
