cell = "beta_bias"
iref_ua = 1.0
temperature_c = 27
k_ratio = 8
slope_factor = 1.35
trim_code = 3
