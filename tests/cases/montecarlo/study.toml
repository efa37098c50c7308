# Made-up figures for the tests of the rendering, from no run
command = "lenta-sizer study-case"
date = "2000-01-01"
corner = "ff_hot_high"
samples = 5
seed = 7
aim_mv = 4.0
area_max_um2 = 50000
tc_max_ppm = 50
pm_min_deg = 45
iq_max_ua = 10
chosen = "wide"
closest = "wide"

[[candidate]]
name = "plain"
means = "case one, the shipped array"
t1_units = 112
t2_units = 224
t2_emitters = 4
j = 16
r2_width = 1.0
r2_segments = 2
r2_length = 20.5
r1_length = 42.0
core_um2 = 30000
area_um2 = 41000
hand_sigma_mv = 4.4
sigma_mv = 4.5
sigma_low_mv = 2.7
sigma_high_mv = 12.9
cc_units = 6
pm_deg = 52.9
pm_corner = "sf_res_low cload=10p"
tc_ppm = 21.5
tc_corner = "ss_cold_low"
iq_ua = 8.7
lost = 0

[[candidate]]
name = "wide"
means = "case two, wider R2"
t1_units = 128
t2_units = 256
t2_emitters = 4
j = 16
r2_width = 2.0
r2_segments = 2
r2_length = 20.5
r1_length = 42.0
core_um2 = 30000
area_um2 = 46000
hand_sigma_mv = 3.7
sigma_mv = 3.8
sigma_low_mv = 2.3
sigma_high_mv = 10.9
cc_units = 6
pm_deg = 53.4
pm_corner = "sf_res_low cload=10p"
tc_ppm = 22.0
tc_corner = "ss_cold_low"
iq_ua = 8.7
lost = 1
