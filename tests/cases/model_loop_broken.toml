f_ref_hz = 50e6
ratio = 32
i_up_a = [400e-6
