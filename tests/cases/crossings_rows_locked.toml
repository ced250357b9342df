[[spec]]
name = "tap_low"
figure = "bias.tap0_v"
min = 0.35
unit = "V"

[[spec]]
name = "tap_middle"
figure = "bias.tap3_ratio"
min = 0.465
max = 0.480
