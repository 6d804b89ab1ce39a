cell = "beta_bias"
iref_ua = "one"
k_ratio = 8
vdd_v = 1.5
low_supply_v = 1.425
low_supply_corners = ["ss_cold", "ff_hot"]
startup_held_min_ua = 9.0
