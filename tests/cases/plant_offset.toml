# The nominal plant with 10 mV of comparator offset
base = "plant_nominal.toml"

[comparator]
offset_v = 10e-3
