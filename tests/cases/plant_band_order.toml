# The nominal plant with bands 4 and 5 swapped, so band 5 is faster than band 4
f_ref_hz = 50e6
ratio = 32
vdd_v = 1.8

# Band tuning from the vco bench at tt, band code 0 first
[oscillator]
voltages_v = [0.35, 0.6, 0.85, 1.1, 1.35]
bands_hz = [
    [1.689637e+09, 1.699624e+09, 1.711094e+09, 1.724397e+09, 1.739139e+09],
    [1.672011e+09, 1.681727e+09, 1.692944e+09, 1.705850e+09, 1.720184e+09],
    [1.654898e+09, 1.664387e+09, 1.675357e+09, 1.687892e+09, 1.701828e+09],
    [1.638290e+09, 1.647541e+09, 1.658284e+09, 1.670428e+09, 1.684014e+09],
    [1.606448e+09, 1.615259e+09, 1.625599e+09, 1.637088e+09, 1.649873e+09],
    [1.622122e+09, 1.631151e+09, 1.641697e+09, 1.653509e+09, 1.666659e+09],
    [1.591203e+09, 1.599809e+09, 1.609963e+09, 1.621147e+09, 1.633575e+09],
    [1.576387e+09, 1.584801e+09, 1.594750e+09, 1.605643e+09, 1.617724e+09],
    [1.561824e+09, 1.570055e+09, 1.579850e+09, 1.590465e+09, 1.602197e+09],
    [1.547773e+09, 1.555820e+09, 1.565445e+09, 1.575764e+09, 1.587140e+09],
    [1.534076e+09, 1.541951e+09, 1.551424e+09, 1.561489e+09, 1.572539e+09],
    [1.520732e+09, 1.528438e+09, 1.537755e+09, 1.547577e+09, 1.558314e+09],
    [1.507677e+09, 1.515227e+09, 1.524413e+09, 1.534007e+09, 1.544425e+09],
    [1.494992e+09, 1.502396e+09, 1.511420e+09, 1.520788e+09, 1.530909e+09],
    [1.482590e+09, 1.489851e+09, 1.498751e+09, 1.507902e+09, 1.517725e+09],
    [1.470491e+09, 1.477609e+09, 1.486378e+09, 1.495295e+09, 1.504807e+09],
]

# Eight taps across the middle of the control window, about 0.27% of frequency apart.
# preset_ohm is the preset switch with the tap's source, from the model bench at tt.
[preset]
taps_v = [0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20]
preset_ohm = 8545.0

# Filter from the model bench at tt; c3_f holds the varactor's load at the 1.6 GHz lock point
[filter]
r2_ohm = 15501.2
c1_f = 45.455e-12
c2_f = 0.8105e-12
r3_ohm = 5000.0
c3_f = 1.536e-12

# Pump currents at the 1.6 GHz lock voltage from the model bench; reset from the pfd bench
[pump]
i_up_a = 399.0e-6
i_dn_a = 401.9e-6
reset_s = 229e-12

# up or dn wider than this raises lock_err (pfd sizing at tt)
[detector]
lock_window_s = 520e-12

# Duty at mid code from the qdiv bench and trim steps of the qdiv_dac bench, at tt
[outputs]
duty = 0.4798
trim_step_rise_s = 1.72e-12
trim_step_fall_s = 1.69e-12
rise_error_s = [0.0, 0.0, 0.0, 0.0]
fall_error_s = [0.0, 0.0, 0.0, 0.0]

[comparator]
offset_v = 0.0
