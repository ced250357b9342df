# Phases 180 and 270 each 15 ps late at every code: 15 ps of 0/180 spacing error, and 270
# 15 ps late against 0 and 90
base = "plant_nominal.toml"

[outputs]
rise_error_s = [0.0, 0.0, 15e-12, 15e-12]
fall_error_s = [0.0, 0.0, 15e-12, 15e-12]
