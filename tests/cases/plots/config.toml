# A configuration for the datasheet table tests, with one row of its own
include = "tests/cases/plots/limits.toml"

[[spec]]
name = "model_agreement"
figure = "model.err_pct"
max = 10.0
unit = "%"
