# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 125
batch = 7
seed = 1
tier = 1
area_um2 = 6.4251
width_nm = 5445
height_nm = 1180
deck = 2
place = 3
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 345
l2 = 270
l3 = 275
l4 = 160
l5 = 180
w3 = 950
w5 = 585

[violations]
hold_snm0 = -2.979528853006729
hold_snm1 = -0.013694550566997065
read_held0 = -7.999887970394981
read_held1 = -7.89843784874708
write_t0 = -0.9830642883648735
write_t1 = -0.9820191107331826
halfselect_held1 = 7.999999758449177
halfselect_duty = 0.5218436038643126
write_read_16x2 = -2.9802702232193643

[nominal]

[nominal.tt]
write0_ns = 0.436712920861531
write0_margin_mv = 418.7082249472496
write0_held_mv = 799.9995204350515
write1_ns = 0.6477133756257416
write1_margin_mv = 424.06544586986837
write1_held_mv = 799.8423903795665
margin_mv = 418.7082249472496
read0_ns = 3.8315461110028934
read_held0_mv = 799.9995204504296
read_q0_mv = 55.718351827065746
read_held1_mv = 799.8423902279352
read_q1_mv = 799.9999126118828
halfselect_qb_mv = 103.32524808849854
halfselect_duty_max = 0.9984173523262143
halfselect_held1_mv = 799.8423903191666
snm0_mv = 485.7552979006353
snm1_mv = 205.4337737351061
leak_q1_pa = 0.0827090132493602
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.6806004554015685

[nominal.ss]
write0_ns = 0.6177732278319521
write0_margin_mv = 416.71568060051953
write0_held_mv = 799.9996338590141
write1_ns = 0.7707245116114336
write1_margin_mv = 423.15029184702433
write1_held_mv = 799.5684348290137
margin_mv = 416.71568060051953
read0_ns = 19.9736229082056
read_held0_mv = 799.9996338710763
read_q0_mv = 51.049116573793995
read_held1_mv = 799.56843427985
read_q1_mv = 799.9998848014793
halfselect_qb_mv = 97.79539786896403
halfselect_duty_max = 0.9996334305033088
halfselect_held1_mv = 799.5684343910422
snm0_mv = 468.23986344994466
snm1_mv = 216.8788349428275
leak_q1_pa = 0.04384361797227232
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.6494450382306995

[nominal.ff]
write0_ns = 0.3127652873492419
write0_margin_mv = 418.83652265354567
write0_held_mv = 799.9990843566306
write1_ns = 0.5810212864986397
write1_margin_mv = 410.9637903689113
write1_held_mv = 799.7701080394371
margin_mv = 410.9637903689113
read0_ns = 2.8149056530108254
read_held0_mv = 799.9990843824482
read_q0_mv = 60.19889703577623
read_held1_mv = 799.7701079895083
read_q1_mv = 799.999927117507
halfselect_qb_mv = 112.53854800540915
halfselect_duty_max = 0.9967883862555027
halfselect_held1_mv = 799.7701080596115
snm0_mv = 489.93213480831105
snm1_mv = 185.2794331791323
leak_q1_pa = 0.1640115994405722
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.5161763627026631

[nominal.sf]
write0_ns = 0.25083859738588643
write0_margin_mv = 420.2904658503286
write0_held_mv = 799.9887965790432
write1_ns = 0.5590914987432143
write1_margin_mv = 423.0091572627709
write1_held_mv = 799.9764787119803
margin_mv = 420.2904658503286
read0_ns = 6.040162602665077
read_held0_mv = 799.9887970394981
read_q0_mv = 55.18943193642693
read_held1_mv = 799.9764782506584
read_q1_mv = 799.9987221011274
halfselect_qb_mv = 103.64564589655504
halfselect_duty_max = 0.9959927415475249
halfselect_held1_mv = 799.9764798441986
snm0_mv = 357.9528853006729
snm1_mv = 194.12771743880086
leak_q1_pa = 0.29665614582896627
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5501187125046317

[nominal.fs]
write0_ns = 0.846785581756329
write0_margin_mv = 411.88976358241183
write0_held_mv = 799.9999758449178
write1_ns = 0.8990444633408714
write1_margin_mv = 398.02702232193644
write1_held_mv = 789.8437924384854
margin_mv = 398.02702232193644
read0_ns = 7.406019880652281
read_held0_mv = 799.9999758451758
read_q0_mv = 43.47914897009358
read_held1_mv = 789.843784874708
read_q1_mv = 799.9999901893884
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8597156396135688
halfselect_held1_mv = -799.9999758449177
snm0_mv = 463.2589035938649
snm1_mv = 61.36945505669971
leak_q1_pa = 0.050540301110846286
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.21660130475995762

[fault_snm1_mv]
tt = 104.42144100175658
ss = 130.14300541793716
ff = 78.45262262754676
sf = 184.15708292571227
fs = 2.805912232913774e-07
