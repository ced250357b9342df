# A reference that puts the target (1.44 GHz) below the slowest band, so calibration cannot succeed
base = "plant_nominal.toml"
f_ref_hz = 45e6
