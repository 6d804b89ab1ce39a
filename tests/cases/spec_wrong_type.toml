cell = "beta_bias"
iref_ua = "one"
temperature_c = 27
k_ratio = 8
slope_factor = 1.35
