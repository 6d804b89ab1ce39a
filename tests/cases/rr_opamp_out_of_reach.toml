# rr_opamp with a least GBW of 10 MHz within 60 uA, which the sizing refuses
cell = "rr_opamp"
vdd_v = 1.5
low_supply_v = 1.425
low_supply_corners = ["ss_cold", "ff_hot"]
vcm_v = [0.2, 0.75, 1.3]
load_pf = 10
gbw_min_mhz = 10
gbw_ratio_max = 1.6
phase_margin_min_deg = 55
dc_gain_min_db = 80
supply_current_max_ua = 60
gbw_aim_mhz = 13
gbw_ratio_aim = 1.35
phase_margin_aim_deg = 62
dc_gain_aim_db = 83
p2_gbw_min = 2.2
cascode_pole_gbw_min = 5
pair_p_density_ua = 0.002
output_density_ua = 0.3
control_density_ua = 0.005
summing_density_ua = 0.07
summing_length_um = 2
bias_length_um = 2
