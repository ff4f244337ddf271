# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 119
batch = 7
seed = 1
tier = 2
area_um2 = 6.243250000000001
width_nm = 5525
height_nm = 1130
deck = 1
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 680
l1 = 185
l2 = 260
l3 = 285
l4 = 285
l5 = 200
w3 = 470
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 442.94563609651436
misses = 0
mean = 461.71982286078185
sigma = 9.494929960531962

[screen.rows."hold_snm1@ss"]
worst = 214.88933857879638
misses = 0
mean = 225.88928521575016
sigma = 6.61982693304969

[screen.rows."read_held0@ss"]
worst = 799.9996399199948
misses = 0
mean = 799.9997623653662
sigma = 5.648789103418133e-05

[screen.rows."read_held1@ss"]
worst = 799.5144918336304
misses = 0
mean = 799.6898725650246
sigma = 0.06984838814511063

[screen.rows."write_t0@ss"]
worst = 0.4115169844869353
misses = 0
mean = 0.3665152969983032
sigma = 0.02431449343049687

[screen.rows."write_t1@ss"]
worst = 0.7218729539371083
misses = 0
mean = 0.6799609610633564
sigma = 0.01622531579732744

[screen.rows."halfselect_held1@ss"]
worst = 799.5144919467565
misses = 0
mean = 799.6898726848068
sigma = 0.0698484056148908

[screen.rows."halfselect_duty@ss"]
worst = 0.9977249223738909
misses = 0
mean = 0.9985106261447072
sigma = 0.00036109753980482015
edge = 0.9974273335252928

[screen.rows."write_read_16x2@ss"]
worst = 416.8416248452991
misses = 0
mean = 417.11042328025184
sigma = 0.14583067331038424
read0_ns_mean = 2.9567285529558487
read0_ns_sigma = 1.3464574578666613
edge = 6.996100926555833

[violations]
hold_snm0 = -3.2383223343230423
hold_snm1 = -0.5515045395096035
read_held0 = -7.999970452143546
read_held1 = -7.974018776701865
write_t0 = -0.991537649688226
write_t1 = -0.9855950786939252
halfselect_held1 = -7.974018776980061
halfselect_duty = -0.5902754952609535
write_read_16x2 = -2.9639814811653764

[nominal]

[nominal.tt]
write0_ns = 0.24406297557401935
write0_margin_mv = 417.6700429581596
write0_held_mv = 799.9997802082551
write1_ns = 0.6086645325085556
write1_margin_mv = 425.1221619482716
write1_held_mv = 799.855889102027
margin_mv = 417.6700429581596
read0_ns = 1.6053466877961853
read_held0_mv = 799.9997802201582
read_q0_mv = 69.01857328051675
read_held1_mv = 799.8558886749952
read_q1_mv = 799.999562785542
halfselect_qb_mv = 79.83069216757747
halfselect_duty_max = 0.9985620127990842
halfselect_held1_mv = 799.8558889131342
snm0_mv = 483.7100049798031
snm1_mv = 212.6136499092132
leak_q1_pa = 0.3603557502766147
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 11.679299846866085

[nominal.ss]
write0_ns = 0.36425412244967603
write0_margin_mv = 417.1272354672961
write0_held_mv = 799.9997772201488
write1_ns = 0.6782300108409629
write1_margin_mv = 424.54241154766095
write1_held_mv = 799.694291340481
margin_mv = 417.1272354672961
read0_ns = 2.4085025116130936
read_held0_mv = 799.9997772320601
read_q0_mv = 61.614125972746294
read_held1_mv = 799.6942910900034
read_q1_mv = 799.9997838588571
halfselect_qb_mv = 79.63717015468613
halfselect_duty_max = 0.9982150821015239
halfselect_held1_mv = 799.6942912156767
snm0_mv = 463.25878723556303
snm1_mv = 225.89129037218686
leak_q1_pa = 0.08219378111121303
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 12.465532463570845

[nominal.ff]
write0_ns = 0.16484185093577963
write0_margin_mv = 416.4008127662319
write0_held_mv = 799.999764558548
write1_ns = 0.5547315768715464
write1_margin_mv = 410.08205822332013
write1_held_mv = 799.8119609395699
margin_mv = 410.08205822332013
read0_ns = 1.181524489797681
read_held0_mv = 799.9997645718059
read_q0_mv = 76.21192088659082
read_held1_mv = 799.8119601460662
read_q1_mv = 799.9990632244704
halfselect_qb_mv = 80.81517666587628
halfselect_duty_max = 0.9976512035354972
halfselect_held1_mv = 799.8119606337879
snm0_mv = 499.838404886322
snm1_mv = 192.35625770166013
leak_q1_pa = 1.5980144724841994
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 5.029236218215567

[nominal.sf]
write0_ns = 0.13508859782039373
write0_margin_mv = 416.1338678706334
write0_held_mv = 799.9970451822586
write1_ns = 0.5371524838953547
write1_margin_mv = 424.1327232775185
write1_held_mv = 799.9558082474526
margin_mv = 416.1338678706334
read0_ns = 1.0078223455781483
read_held0_mv = 799.9970452143546
read_q0_mv = 26.81324229730282
read_held1_mv = 799.9557988999857
read_q1_mv = 799.9876859450083
halfselect_qb_mv = 79.78653481762203
halfselect_duty_max = 0.9952040743082762
halfselect_held1_mv = 799.9558066477102
snm0_mv = 383.83223343230424
snm1_mv = 162.70837996126303
leak_q1_pa = 2.4493328452970125
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.542039159798634

[nominal.fs]
write0_ns = 0.42311751558870014
write0_margin_mv = 414.4387991346438
write0_held_mv = 799.9999834685567
write1_ns = 0.7202460653037406
write1_margin_mv = 396.39814811653764
write1_held_mv = 797.4018773100954
margin_mv = 396.39814811653764
read0_ns = 2.9223415663233965
read_held0_mv = 799.9999834691981
read_q0_mv = 67.73288224909551
read_held1_mv = 797.4018776701864
read_q1_mv = 799.9999816366383
halfselect_qb_mv = 96.98643060222287
halfselect_duty_max = 0.9709275495260954
halfselect_held1_mv = 797.401877698006
snm0_mv = 446.2092119470814
snm1_mv = 115.15045395096035
leak_q1_pa = 0.06400652577398525
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.27431471968001664

[fault_snm1_mv]
tt = 165.32716577653227
ss = 193.43073913314737
ff = 128.34394475596864
sf = 159.20626703183845
fs = 34.68577684923996
