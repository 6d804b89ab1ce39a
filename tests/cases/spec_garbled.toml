cell = "beta_bias"
iref_ua = = 1.0
