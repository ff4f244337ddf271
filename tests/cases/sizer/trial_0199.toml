# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 199
batch = 12
seed = 1
tier = 2
area_um2 = 6.0907
width_nm = 5390
height_nm = 1130
deck = 1
place = 2
refused = "tier 3 screen: write_read_16x2@ss: read0_ns mean 8.935 and 3 sigma (11.1) pass 40"

[point]
left_type = "nfet_01v8_lvt"
w_left = 555
l1 = 185
l2 = 260
l3 = 200
l4 = 285
l5 = 195
w3 = 900
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 441.15774671254655
misses = 0
mean = 458.2510938784871
sigma = 9.043141590311805

[screen.rows."hold_snm1@ss"]
worst = 225.74570774616043
misses = 0
mean = 240.94757157953114
sigma = 8.085780721762863

[screen.rows."read_held0@ss"]
worst = 799.9996384859779
misses = 0
mean = 799.9997736365075
sigma = 5.990046409962028e-05

[screen.rows."read_held1@ss"]
worst = 799.3697567779692
misses = 0
mean = 799.6150265500289
sigma = 0.09636794772882454

[screen.rows."write_t0@ss"]
worst = 0.45336927666519955
misses = 0
mean = 0.39405454818654473
sigma = 0.026033879022122813

[screen.rows."write_t1@ss"]
worst = 0.7437107204256819
misses = 0
mean = 0.6932385306462265
sigma = 0.022939641746872956

[screen.rows."halfselect_held1@ss"]
worst = 799.3697568061963
misses = 0
mean = 799.6150265818193
sigma = 0.09636794766390347

[screen.rows."halfselect_duty@ss"]
worst = 0.9987903218716383
misses = 0
mean = 0.9992993368844812
sigma = 0.0003815427295593244
edge = 0.9981547086958032

[screen.rows."write_read_16x2@ss"]
worst = 101.00729671255654
misses = 0
mean = 384.08039054293187
sigma = 91.90433092074836
read0_ns_mean = 8.934837122717056
read0_ns_sigma = 11.12699679748132
edge = 42.31582751516102

[violations]
hold_snm0 = -3.261012077911073
hold_snm1 = -0.307802350120958
read_held0 = -7.999969010468948
read_held1 = -7.959229937747721
write_t0 = -0.9904554336069805
write_t1 = -0.9851403236908507
halfselect_held1 = -7.9592299383672325
halfselect_duty = -0.2839850699007507
write_read_16x2 = -2.954663861166714

[nominal]

[nominal.tt]
write0_ns = 0.26206271435003714
write0_margin_mv = 417.3375774187047
write0_held_mv = 799.9998046484291
write1_ns = 0.6171261525019673
write1_margin_mv = 426.39548390191163
write1_held_mv = 799.828834893094
margin_mv = 417.3375774187047
read0_ns = 1.770863943237174
read_held0_mv = 799.9998046596436
read_q0_mv = 72.82800722471877
read_held1_mv = 799.8288348166767
read_q1_mv = 799.9998994973362
halfselect_qb_mv = 79.71007432703902
halfselect_duty_max = 0.9990820065140724
halfselect_held1_mv = 799.8288348705448
snm0_mv = 471.18649377306144
snm1_mv = 221.93685670231412
leak_q1_pa = 0.2742528426580293
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 8.889038823760929

[nominal.ss]
write0_ns = 0.390400659152899
write0_margin_mv = 416.7226872566935
write0_held_mv = 799.9997902844405
write1_ns = 0.6989576816366991
write1_margin_mv = 426.06619786029233
write1_held_mv = 799.6221744428287
margin_mv = 416.7226872566935
read0_ns = 3.9563667805873877
read_held0_mv = 799.9997902970927
read_q0_mv = 67.59900599762705
read_held1_mv = 799.6221743465479
read_q1_mv = 799.9999471241741
halfselect_qb_mv = 79.56190334128884
halfselect_duty_max = 0.9991889698430896
halfselect_held1_mv = 799.6221743760763
snm0_mv = 459.73006967847925
snm1_mv = 240.57805917604992
leak_q1_pa = 0.05563214819370721
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 8.437187582215207

[nominal.ff]
write0_ns = 0.18542143675199085
write0_margin_mv = 415.9562275360974
write0_held_mv = 799.9997960684435
write1_ns = 0.5613217924355496
write1_margin_mv = 409.7480712754824
write1_held_mv = 799.7759222506006
margin_mv = 409.7480712754824
read0_ns = 1.2551935227781428
read_held0_mv = 799.9997960797091
read_q0_mv = 79.09687450135766
read_held1_mv = 799.7759221184269
read_q1_mv = 799.9997871680225
halfselect_qb_mv = 80.9647501505118
halfselect_duty_max = 0.9973622681573033
halfselect_held1_mv = 799.775922226304
snm0_mv = 474.76872807731354
snm1_mv = 191.20757767511307
leak_q1_pa = 1.3914266874109904
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 4.379090070001177

[nominal.sf]
write0_ns = 0.15164809061966977
write0_margin_mv = 415.6842313862691
write0_held_mv = 799.9969009991895
write1_ns = 0.5449023837598332
write1_margin_mv = 425.46822357515435
write1_held_mv = 799.961250698895
margin_mv = 415.6842313862691
read0_ns = 1.3662996798912133
read_held0_mv = 799.9969010468948
read_q0_mv = 32.96991995926491
read_held1_mv = 799.9612482458866
read_q1_mv = 799.9968849420924
halfselect_qb_mv = 79.53678062252749
halfselect_duty_max = 0.9983664406463504
halfselect_held1_mv = 799.9612501023311
snm0_mv = 386.1012077911073
snm1_mv = 194.0024805289363
leak_q1_pa = 2.2819879666458043
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 4.2317142166665125

[nominal.fs]
write0_ns = 0.47722831965097257
write0_margin_mv = 413.52138564282075
write0_held_mv = 799.9999866618424
write1_ns = 0.742983815457464
write1_margin_mv = 395.4663861166714
write1_held_mv = 795.922993775678
margin_mv = 395.4663861166714
read0_ns = 3.4757704968127427
read_held0_mv = 799.9999866623153
read_q0_mv = 70.91963080905884
read_held1_mv = 795.9229937747721
read_q1_mv = 799.9999959726795
halfselect_qb_mv = 139.25500000000008
halfselect_duty_max = 0.9402985069900751
halfselect_held1_mv = 795.9229938367232
snm0_mv = 408.459925026174
snm1_mv = 90.7802350120958
leak_q1_pa = 0.04635159443766579
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.19864970354812927

[fault_snm1_mv]
tt = 180.52614480988663
ss = 213.92030960597586
ff = 137.0192328953544
sf = 191.21564318703923
fs = 30.836073454461953
