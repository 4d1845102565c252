# small configuration for the results table's tests
include = "tests/cases/results_small/limits.toml"

[[spec]]
name = "clk_start_match"
figure = "clk_start.start_diff_mv"
min = -0.05
max = 0.05
unit = "mV"
corners = ["tt"]
