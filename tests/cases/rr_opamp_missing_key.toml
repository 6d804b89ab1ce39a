cell = "rr_opamp"
vdd_v = 1.5
low_supply_v = 1.425
low_supply_corners = ["ss_cold", "ff_hot"]
vcm_v = [0.2, 0.75, 1.3]
load_pf = 10
cc_units = 11
gbw_min_mhz = 1.0
gbw_ratio_max = 1.35
phase_margin_min_deg = 55
dc_gain_min_db = 80
p2_gbw_min = 2.2
supply_current_max_ua = 60
