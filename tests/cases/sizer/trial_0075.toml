# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 75
batch = 4
seed = 1
tier = 2
area_um2 = 6.438
width_nm = 5550
height_nm = 1160
deck = 2
place = 1
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 280
l3 = 175
l4 = 300
l5 = 195
w3 = 900
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 420.1671968920709
misses = 0
mean = 439.4207847641948
sigma = 8.105048285828083

[screen.rows."hold_snm1@ss"]
worst = 238.54287970078175
misses = 0
mean = 263.0626285697956
sigma = 8.659816087635274

[screen.rows."read_held0@ss"]
worst = 799.9994770775045
misses = 0
mean = 799.9996758201787
sigma = 9.372595774730737e-05

[screen.rows."read_held1@ss"]
worst = 799.6239328298102
misses = 0
mean = 799.7467768240648
sigma = 0.058207120591494986

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.849773406080004
sigma = 37.072091334764096

[screen.rows."write_t1@ss"]
worst = 0.773093667953475
misses = 0
mean = 0.7234737935519373
sigma = 0.0314392330307811

[screen.rows."halfselect_held1@ss"]
worst = 799.6239328486527
misses = 0
mean = 799.7467768373659
sigma = 0.05820712051633923

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -207.16187874734737
misses = 4
mean = 321.2182566203633
sigma = 199.03829632719916

[violations]
hold_snm0 = -3.1340061789043134
hold_snm1 = -0.5112416949307926
read_held0 = -7.999957680804624
read_held1 = -7.973194629067001
write_t0 = -0.9828224444456943
write_t1 = -0.984017019130571
halfselect_held1 = -7.973194629091313
halfselect_duty = -0.567619713902473
write_read_16x2 = -2.9780232706103003

[nominal]

[nominal.tt]
write0_ns = 0.4280149236895756
write0_margin_mv = 419.37292464079184
write0_held_mv = 799.9997050171881
write1_ns = 0.6437618141695367
write1_margin_mv = 424.84595722303055
write1_held_mv = 799.888658615444
margin_mv = 419.37292464079184
read0_ns = 3.6951837349582064
read_held0_mv = 799.999705026604
read_q0_mv = 54.20872391318069
read_held1_mv = 799.8886585996582
read_q1_mv = 799.9999825141185
halfselect_qb_mv = 79.06805069363418
halfselect_duty_max = 0.9999043243005872
halfselect_held1_mv = 799.8886586082954
snm0_mv = 442.59020271034456
snm1_mv = 245.78334667386113
leak_q1_pa = 0.0734121964607315
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.3793239159463067

[nominal.ss]
write0_ns = 0.605299211187651
write0_margin_mv = 417.65585367769853
write0_held_mv = 799.9996617321173
write1_ns = 0.7354339446594054
write1_margin_mv = 423.98221438273043
write1_held_mv = 799.776793335583
margin_mv = 417.65585367769853
read0_ns = 12.931564001064942
read_held0_mv = 799.9996617433528
read_q0_mv = 49.744741990262796
read_held1_mv = 799.7767933055536
read_q1_mv = 799.9999758549543
halfselect_qb_mv = 78.58100624950563
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7767933180633
snm0_mv = 439.3907875640947
snm1_mv = 264.92745519752395
leak_q1_pa = 0.04054742652748189
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.149434359379111

[nominal.ff]
write0_ns = 0.32421287298523893
write0_margin_mv = 419.53661091051805
write0_held_mv = 799.9997137062638
write1_ns = 0.5939207154080748
write1_margin_mv = 411.0634463186421
write1_held_mv = 799.8189380982508
margin_mv = 411.0634463186421
read0_ns = 2.7000500735962163
read_held0_mv = 799.9997137151273
read_q0_mv = 58.51430095687141
read_held1_mv = 799.8189380869312
read_q1_mv = 799.9999858430974
halfselect_qb_mv = 80.1694500696947
halfselect_duty_max = 0.9987345775589347
halfselect_held1_mv = 799.8189380939351
snm0_mv = 434.47296864184426
snm1_mv = 211.00820466832843
leak_q1_pa = 0.13669967935392435
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.4302205916474901

[nominal.sf]
write0_ns = 0.25092024597994644
write0_margin_mv = 420.57352634038114
write0_held_mv = 799.9957679175096
write1_ns = 0.5737705257114669
write1_margin_mv = 423.87821701276505
write1_held_mv = 799.9749298675099
margin_mv = 420.57352634038114
read0_ns = 5.585993499119397
read_held0_mv = 799.9957680804624
read_q0_mv = 52.00847038026901
read_held1_mv = 799.9749296222953
read_q1_mv = 799.9997381996884
halfselect_qb_mv = 79.19417276695344
halfselect_duty_max = 0.9998244736343622
halfselect_held1_mv = 799.9749297694635
snm0_mv = 373.40061789043136
snm1_mv = 245.29941417031165
leak_q1_pa = 0.2824580846993996
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5237924819794135

[nominal.fs]
write0_ns = 0.8588777777152856
write0_margin_mv = 412.6954945382757
write0_held_mv = 799.999978237265
write1_ns = 0.799149043471445
write1_margin_mv = 397.80232706103004
write1_held_mv = 797.319462906899
margin_mv = 397.80232706103004
read0_ns = 7.183493483221227
read_held0_mv = 799.9999782375379
read_q0_mv = 43.76142535886141
read_held1_mv = 797.3194629067001
read_q1_mv = 799.9999984982876
halfselect_qb_mv = 99.11745497724132
halfselect_duty_max = 0.9686619713902473
halfselect_held1_mv = 797.3194629091313
snm0_mv = 383.03695164297756
snm1_mv = 111.12416949307926
leak_q1_pa = 0.02934675072396864
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.12577226464050198

[fault_snm1_mv]
tt = 173.16571478775876
ss = 213.32801866779147
ff = 125.80892214117972
sf = 235.15600923213017
fs = 26.677223124451018
