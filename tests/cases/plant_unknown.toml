# A key that no parameter has
base = "plant_nominal.toml"

[outputs]
colour = 3
