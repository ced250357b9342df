# A reference that puts the target (1.76 GHz) above the fastest band, so calibration cannot succeed
base = "plant_nominal.toml"
f_ref_hz = 55e6
