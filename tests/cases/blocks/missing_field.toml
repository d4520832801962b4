# Front end (lna): operating conditions and the design's own figures; its rows are in signoff/lna.limits.toml
block = "lna"

[conditions]
vdd_min = 1.62
vdd_max = 1.98
temp_min = -40.0
temp_max = 85.0
load_pf = 1.0
input_cm = 1.0
ibias_ua = 10.0

[stage1]
device = "nfet_01v8_lvt"
pair_w = 10.0
pair_l = 1.0
pair_fingers = 80
branch_ma = 1.0
bleed_share = 0.5
bleed_l_min = 4.0
gain = 3.2
# gamma of the lvt pair device at 1.25 uA a square; gm/ID of the pair at ss, 85 C
gamma_tt = 1.65
gamma_hot = 1.8
gm_id_hot = 14.9

[coupling]
cc_pf = 10.0
rb_mohm = 2.0
cin_max_pf = 0.4

[stage2]
# the inamp_network set: 2R1 of 27 units and each R2 of 14, all in parallel, so 1 + R2/R1 = 1 + 54/14 = 4.86
unit_w = 0.69
unit_l = 33.53
units_2r1 = 27
units_r2 = 14
connection = "parallel"
loop_gain = 20.0
loop_phase_deg = -80.0

[opamp]
gbw_mhz_min = 120.0
pm_follower_deg_min = 55.0
pm_differential_deg_min = 60.0
loop_gain_1m_min = 20.0
cin_pf_max = 0.4
output_ua_min = 220.0
noise_nv_max = 7.0
gate_pf_max = 0.15
supply_ma_max = 0.7
headroom_mv_min = 100.0
