# Seven preset taps where the bias block has eight
base = "plant_nominal.toml"

[preset]
taps_v = [0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10]
