# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 118
batch = 7
seed = 1
tier = 1
area_um2 = 6.465999999999999
width_nm = 5300
height_nm = 1220
deck = 1
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 350
l2 = 310
l3 = 275
l4 = 160
l5 = 195
w3 = 810
w5 = 580

[violations]
hold_snm0 = -2.8200217153983997
hold_snm1 = -0.2823590287557592
read_held0 = -7.999854605594907
read_held1 = -7.949449450142076
write_t0 = 0.96
write_t1 = -0.9823373119162944
halfselect_held1 = -7.949449455759386
halfselect_duty = -0.29965916363894896
write_read_16x2 = 1.5434776904231993

[nominal]

[nominal.tt]
write0_ns = 0.42597803777041854
write0_margin_mv = 419.57650959748594
write0_held_mv = 799.9993581231967
write1_ns = 0.6438182233111007
write1_margin_mv = 422.8851528926713
write1_held_mv = 799.8605241410198
margin_mv = 419.57650959748594
read0_ns = 3.8545029427704947
read_held0_mv = 799.9993581455947
read_q0_mv = 56.72050262838216
read_held1_mv = 799.8605240141861
read_q1_mv = 799.9999082173207
halfselect_qb_mv = 103.16789962522412
halfselect_duty_max = 0.9991219146177173
halfselect_held1_mv = 799.8605241072464
snm0_mv = 471.5705339034369
snm1_mv = 218.88399447612298
leak_q1_pa = 0.0830865996202203
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.6928758857772457

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -54.34776904231992
write0_held_mv = 799.999532275678
write1_ns = 0.7124097506245874
write1_margin_mv = 421.9030142697975
write1_held_mv = 799.5741807370428
margin_mv = -54.34776904231992
read0_ns = 42.125000000000014
read_held0_mv = 799.9995322906308
read_q0_mv = 51.59268925037481
read_held1_mv = 799.5741802571225
read_q1_mv = 799.9998809268996
halfselect_qb_mv = 97.57568755635715
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5741803626537
snm0_mv = 456.7386928166415
snm1_mv = 223.78895131360477
leak_q1_pa = 0.044017524000738995
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.675710339384373

[nominal.ff]
write0_ns = 0.3036560946029123
write0_margin_mv = 419.7159812712676
write0_held_mv = 799.9987841796432
write1_ns = 0.5779243616874652
write1_margin_mv = 410.8252307733454
write1_held_mv = 799.8321142872772
margin_mv = 410.8252307733454
read0_ns = 2.789959284395181
read_held0_mv = 799.9987842197696
read_q0_mv = 61.69791071279236
read_held1_mv = 799.8321142425699
read_q1_mv = 799.9999228061122
halfselect_qb_mv = 112.04810847367068
halfselect_duty_max = 0.9982646871358156
halfselect_held1_mv = 799.8321143282076
snm0_mv = 477.67324889288494
snm1_mv = 206.54066438762672
leak_q1_pa = 0.16246053981261444
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.5112922598168343

[nominal.sf]
write0_ns = 0.2526884887227947
write0_margin_mv = 423.4879793786718
write0_held_mv = 799.9854599838168
write1_ns = 0.527383841134565
write1_margin_mv = 421.6944019411449
write1_held_mv = 799.9765903042098
margin_mv = 421.6944019411449
read0_ns = 12.981326184953502
read_held0_mv = 799.9854605594907
read_q0_mv = 53.04209425083049
read_held1_mv = 799.9765898032095
read_q1_mv = 799.9986697387227
halfselect_qb_mv = 103.64090788513836
halfselect_duty_max = 0.9961475543677807
halfselect_held1_mv = 799.976591408774
snm0_mv = 342.00217153984
snm1_mv = 195.37096370079936
leak_q1_pa = 0.29673897887494416
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5502723179810289

[nominal.fs]
write0_ns = 0.782454666956637
write0_margin_mv = 412.67500997123534
write0_held_mv = 799.9999688336629
write1_ns = 0.8831344041852844
write1_margin_mv = 398.3963885530378
write1_held_mv = 794.9449382230372
margin_mv = 398.3963885530378
read0_ns = 7.133424383530354
read_held0_mv = 799.9999688341152
read_q0_mv = 45.99719436222147
read_held1_mv = 794.9449450142076
read_q1_mv = 799.9999914877768
halfselect_qb_mv = 159.13123052959514
halfselect_duty_max = 0.9418659163638949
halfselect_held1_mv = 794.9449455759386
snm0_mv = 458.6542450112051
snm1_mv = 88.23590287557592
leak_q1_pa = 0.03688195692752557
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.15806612768750958

[fault_snm1_mv]
tt = 124.38490990246386
ss = 143.4171553119422
ff = 103.79218821117979
sf = 187.4758805923262
fs = 3.8885844036775286e-07
