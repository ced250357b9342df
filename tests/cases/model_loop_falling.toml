# One lock point of the loop, SI units, for the model's parameter tests
f_ref_hz = 50e6
ratio = 32
i_up_a = 400e-6
i_dn_a = 380e-6
reset_s = 230e-12
pump_error_s = [-300e-12, -100e-12, 0.0, 100e-12, 300e-12]
pump_charge_c = [-110e-15, -33e-15, 4.6e-15, 2e-15, 130e-15]
r2_ohm = 15.5e3
c1_f = 45.5e-12
c2_f = 0.81e-12
r3_ohm = 5.0e3
c3_f = 0.11e-12
varactor_f = 1.2e-12
kvco_hz_v = 42e6
lock_v = 0.97
divider_delay_s = 0.3e-9
