# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 211
batch = 13
seed = 1
tier = 2
area_um2 = 7.0875
width_nm = 5670
height_nm = 1250
deck = 0
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 345
l5 = 195
w3 = 710
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 434.63653294808086
misses = 0
mean = 455.25664151539064
sigma = 9.231921516717913

[screen.rows."hold_snm1@ss"]
worst = 218.02899874734067
misses = 0
mean = 237.51956437984606
sigma = 9.010279073565755

[screen.rows."read_held0@ss"]
worst = 799.999562525296
misses = 0
mean = 799.9997216527485
sigma = 7.338727343172192e-05

[screen.rows."read_held1@ss"]
worst = 799.6730351067004
misses = 0
mean = 799.7749399767255
sigma = 0.04851612610189734

[screen.rows."write_t0@ss"]
worst = 0.816776528901336
misses = 0
mean = 0.6397209058077818
sigma = 0.08023588037968277

[screen.rows."write_t1@ss"]
worst = 0.7617962108651568
misses = 0
mean = 0.7342377711302243
sigma = 0.019276324827968122

[screen.rows."halfselect_held1@ss"]
worst = 799.6730351547848
misses = 0
mean = 799.7749400088223
sigma = 0.04851612590670763

[screen.rows."halfselect_duty@ss"]
worst = 0.9985546804964542
misses = 0
mean = 0.9992318604684746
sigma = 0.00025704095600741184
edge = 0.9984607376004523

[screen.rows."write_read_16x2@ss"]
worst = 414.28041332595063
misses = 0
mean = 416.50911252772687
sigma = 0.5974593924200206
read0_ns_mean = 7.028293354563613
read0_ns_sigma = 3.824250392089253
edge = 18.501044530831372

[violations]
hold_snm0 = -3.219015144531042
hold_snm1 = -0.642701985710785
read_held0 = -7.999967109783342
read_held1 = -7.97877217833307
write_t0 = -0.9823841498863843
write_t1 = -0.9842433727753388
halfselect_held1 = -7.978772178349194
halfselect_duty = -0.6687223137766118
write_read_16x2 = -2.9833975828820525

[nominal]

[nominal.tt]
write0_ns = 0.44606284897847104
write0_margin_mv = 418.2108022598451
write0_held_mv = 799.9997269557919
write1_ns = 0.6389908706308631
write1_margin_mv = 424.9048775662018
write1_held_mv = 799.8979353130992
margin_mv = 418.2108022598451
read0_ns = 3.71617605091771
read_held0_mv = 799.9997269640139
read_q0_mv = 50.44353469233526
read_held1_mv = 799.8979352552004
read_q1_mv = 799.9999689512174
halfselect_qb_mv = 77.72580098984116
halfselect_duty_max = 0.9992973171174526
halfselect_held1_mv = 799.8979352748745
snm0_mv = 470.8353688170125
snm1_mv = 230.15529637729466
leak_q1_pa = 0.026985792073164205
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8746591324393467

[nominal.ss]
write0_ns = 0.6203193803920417
write0_margin_mv = 416.62487576864794
write0_held_mv = 799.9997087083925
write1_ns = 0.7290987943143676
write1_margin_mv = 423.9908464329598
write1_held_mv = 799.7997393922946
margin_mv = 416.62487576864794
read0_ns = 5.3754607414212785
read_held0_mv = 799.9997087180757
read_q0_mv = 49.576822941985405
read_held1_mv = 799.7997392534728
read_q1_mv = 799.9999528080846
halfselect_qb_mv = 77.42212221967443
halfselect_duty_max = 0.9992031864821911
halfselect_held1_mv = 799.7997392783384
snm0_mv = 454.5297090975893
snm1_mv = 238.7876801124695
leak_q1_pa = 0.017814309055674826
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.7017676560059196

[nominal.ff]
write0_ns = 0.334110776818239
write0_margin_mv = 418.2563341618136
write0_held_mv = 799.9997218702277
write1_ns = 0.592794028291749
write1_margin_mv = 411.57960710318764
write1_held_mv = 799.8329286189294
margin_mv = 411.57960710318764
read0_ns = 2.631047618811621
read_held0_mv = 799.999721877363
read_q0_mv = 51.10984915005709
read_held1_mv = 799.8329285866014
read_q1_mv = 799.9999775682708
halfselect_qb_mv = 78.56677204231414
halfselect_duty_max = 0.998606295324862
halfselect_held1_mv = 799.8329285999918
snm0_mv = 478.1388774060067
snm1_mv = 208.98045883871575
leak_q1_pa = 0.04418449113530176
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.1390571289938874

[nominal.sf]
write0_ns = 0.2529724727977243
write0_margin_mv = 418.3785955327696
write0_held_mv = 799.9967108992448
write1_ns = 0.5762767694012751
write1_margin_mv = 423.8173595074832
write1_held_mv = 799.975089702045
margin_mv = 418.3785955327696
read0_ns = 1.9583922975563297
read_held0_mv = 799.9967109783342
read_q0_mv = 40.44622539575865
read_held1_mv = 799.9750889716481
read_q1_mv = 799.9992421957079
halfselect_qb_mv = 77.81435692020425
halfselect_duty_max = 0.9987377831712365
halfselect_held1_mv = 799.9750895310053
snm0_mv = 381.9015144531042
snm1_mv = 197.85943491156178
leak_q1_pa = 0.14899431514947548
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2762948348550127

[nominal.fs]
write0_ns = 0.8807925056807786
write0_margin_mv = 411.5950798362527
write0_held_mv = 799.9999775288429
write1_ns = 0.7878313612330601
write1_margin_mv = 398.33975828820525
write1_held_mv = 797.8772186087898
margin_mv = 398.33975828820525
read0_ns = 8.69980226811667
read_held0_mv = 799.9999775293574
read_q0_mv = 47.94803672367026
read_held1_mv = 797.877217833307
read_q1_mv = 799.9999978470676
halfselect_qb_mv = 89.55912942989221
halfselect_duty_max = 0.9787722313776612
halfselect_held1_mv = 797.8772178349194
snm0_mv = 430.69442653023964
snm1_mv = 124.2701985710785
leak_q1_pa = 0.014155994085274237
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06066855008085051

[fault_snm1_mv]
tt = 171.84615372364598
ss = 200.4923953275783
ff = 133.16177243618807
sf = 192.22417357375346
fs = 41.36601144553532
