cell = "beta_bias"
iref_ua = 1.0
k_ratio = 8
vdd_v = 1.5
low_supply_v = 1.425
low_supply_corners = ["ss_cold", "ff_hot"]
