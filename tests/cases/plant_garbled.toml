# A capacitance written with its unit, which the loader must refuse
base = "plant_nominal.toml"

[filter]
c1_f = "45 pF"
