# Plant at the slow corner (ss, 1.71 V, 125 C, res and cap high), schematic block figures.
# Its band step of 1.1% is the largest of the three corners.
f_ref_hz = 50e6
ratio = 32
vdd_v = 1.71

# Band tuning from the vco bench at ss, band code 0 first
[oscillator]
voltages_v = [0.35, 0.6, 0.85, 1.1, 1.35]
bands_hz = [
    [1.623146e+09, 1.635465e+09, 1.648913e+09, 1.660607e+09, 1.673108e+09],
    [1.604636e+09, 1.616754e+09, 1.629920e+09, 1.641065e+09, 1.653303e+09],
    [1.586659e+09, 1.598554e+09, 1.611456e+09, 1.622051e+09, 1.634043e+09],
    [1.569277e+09, 1.581035e+09, 1.593623e+09, 1.603699e+09, 1.615447e+09],
    [1.552245e+09, 1.563843e+09, 1.576193e+09, 1.585710e+09, 1.597252e+09],
    [1.535892e+09, 1.547316e+09, 1.559408e+09, 1.568442e+09, 1.579716e+09],
    [1.519938e+09, 1.531200e+09, 1.543043e+09, 1.551597e+09, 1.562659e+09],
    [1.504562e+09, 1.515619e+09, 1.527209e+09, 1.535317e+09, 1.546167e+09],
    [1.489347e+09, 1.500307e+09, 1.511601e+09, 1.519252e+09, 1.529903e+09],
    [1.474796e+09, 1.485593e+09, 1.496659e+09, 1.503881e+09, 1.514334e+09],
    [1.460574e+09, 1.471216e+09, 1.482040e+09, 1.488867e+09, 1.499098e+09],
    [1.446813e+09, 1.457296e+09, 1.467878e+09, 1.474344e+09, 1.484378e+09],
    [1.433274e+09, 1.443612e+09, 1.453959e+09, 1.460062e+09, 1.469907e+09],
    [1.420258e+09, 1.430422e+09, 1.440533e+09, 1.446318e+09, 1.455972e+09],
    [1.407489e+09, 1.417550e+09, 1.427392e+09, 1.432867e+09, 1.442335e+09],
    [1.395115e+09, 1.405026e+09, 1.414654e+09, 1.419830e+09, 1.429123e+09],
]

# The nominal taps scaled with the supply, as a divider of vdd gives them.
# preset_ohm is the preset switch with the tap's source, from the model bench at ss.
[preset]
taps_v = [0.475, 0.57, 0.665, 0.76, 0.855, 0.95, 1.045, 1.14]
preset_ohm = 10161.0

# Filter from the model bench at ss; c3_f holds the varactor's load at the 1.6 GHz lock point
[filter]
r2_ohm = 18570.0
c1_f = 51.00e-12
c2_f = 0.9121e-12
r3_ohm = 5915.0
c3_f = 1.198e-12

# Pump currents and reset pulse at the 1.6 GHz lock voltage from the model bench at ss
[pump]
i_up_a = 319.3e-6
i_dn_a = 320.5e-6
reset_s = 284e-12

# The window of the pfd's sizing at tt; it was not measured at ss
[detector]
lock_window_s = 520e-12

# Duty at mid code from the qdiv bench and trim steps of the qdiv_dac bench, at ss
[outputs]
duty = 0.4917
trim_step_rise_s = 2.14e-12
trim_step_fall_s = 2.25e-12
rise_error_s = [0.0, 0.0, 0.0, 0.0]
fall_error_s = [0.0, 0.0, 0.0, 0.0]

[comparator]
offset_v = 0.0
