include = "tests/cases/crossings_rows_locked.toml"

[[spec]]
name = "tap_high"
figure = "bias.tap7_v"
max = 1.35
unit = "V"

[[spec]]
name = "tap_step"
figure = "bias.tap_step_min_pct"
min = 5.0
