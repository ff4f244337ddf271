# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 155
batch = 9
seed = 1
tier = 2
area_um2 = 6.5076
width_nm = 5610
height_nm = 1160
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 650
l1 = 185
l2 = 260
l3 = 285
l4 = 300
l5 = 195
w3 = 810
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 445.2143157354227
misses = 0
mean = 465.75346315914624
sigma = 9.438523856775838

[screen.rows."hold_snm1@ss"]
worst = 205.82423052792018
misses = 0
mean = 227.01343329463234
sigma = 9.566328705785294

[screen.rows."read_held0@ss"]
worst = 799.9996758012293
misses = 0
mean = 799.9998047559734
sigma = 5.525817074654325e-05

[screen.rows."read_held1@ss"]
worst = 799.4807041558519
misses = 0
mean = 799.6576876205303
sigma = 0.08335265867581249

[screen.rows."write_t0@ss"]
worst = 0.826039567061235
misses = 0
mean = 0.6387563932589825
sigma = 0.08431162878523639

[screen.rows."write_t1@ss"]
worst = 0.7857043659780487
misses = 0
mean = 0.7423102918345522
sigma = 0.021621612509569746

[screen.rows."halfselect_held1@ss"]
worst = 799.4807042532535
misses = 0
mean = 799.657687668323
sigma = 0.08335266463227504

[screen.rows."halfselect_duty@ss"]
worst = 0.9967524353414774
misses = 0
mean = 0.9981390569591895
sigma = 0.0005747444089958681
edge = 0.9964148237322019

[screen.rows."write_read_16x2@ss"]
worst = 416.25946752343305
misses = 0
mean = 417.0939426408881
sigma = 0.39181442515296533
read0_ns_mean = 6.666799136440493
read0_ns_sigma = 2.9940153664628797
edge = 15.648845235829132

[violations]
hold_snm0 = -3.29367893789807
hold_snm1 = -0.5006800649559806
read_held0 = -7.999973429010957
read_held1 = -7.972235370500608
write_t0 = -0.9823942694437363
write_t1 = -0.9838453289951903
halfselect_held1 = -7.972235370557448
halfselect_duty = -0.5437244818955655
write_read_16x2 = -2.970555180464481

[nominal]

[nominal.tt]
write0_ns = 0.4434286990266241
write0_margin_mv = 418.7398345883149
write0_held_mv = 799.9997978833997
write1_ns = 0.6405026874448083
write1_margin_mv = 426.5308844597685
write1_held_mv = 799.8572582495267
margin_mv = 418.7398345883149
read0_ns = 3.5483343273552777
read_held0_mv = 799.9997978900084
read_q0_mv = 54.13487682494978
read_held1_mv = 799.8572581666888
read_q1_mv = 799.9999496596557
halfselect_qb_mv = 79.19510909090916
halfselect_duty_max = 0.9986792989075184
halfselect_held1_mv = 799.8572581972882
snm0_mv = 479.3981336539303
snm1_mv = 219.883085978412
leak_q1_pa = 0.04250571249142521
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.3776882854010288

[nominal.ss]
write0_ns = 0.6172641619659078
write0_margin_mv = 417.09496857229396
write0_held_mv = 799.9997944698337
write1_ns = 0.7357888605859557
write1_margin_mv = 425.8731075698655
write1_held_mv = 799.7009370024733
margin_mv = 417.09496857229396
read0_ns = 5.378327987415048
read_held0_mv = 799.999794478405
read_q0_mv = 53.16044249619457
read_held1_mv = 799.7009368076002
read_q1_mv = 799.9999248557343
halfselect_qb_mv = 79.03386654478982
halfselect_duty_max = 0.9982440732419491
halfselect_held1_mv = 799.7009368527632
snm0_mv = 464.9177981672141
snm1_mv = 228.68290639309677
leak_q1_pa = 0.026639497899272335
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 4.040153906866614

[nominal.ff]
write0_ns = 0.33098741738056603
write0_margin_mv = 418.68962893783373
write0_held_mv = 799.9997850807725
write1_ns = 0.5933089255036776
write1_margin_mv = 411.08519403509194
write1_held_mv = 799.8051451143423
margin_mv = 411.08519403509194
read0_ns = 2.49877799159718
read_held0_mv = 799.9997850871343
read_q0_mv = 54.9281747799523
read_held1_mv = 799.8051450558397
read_q1_mv = 799.9999621879966
halfselect_qb_mv = 80.17399691946386
halfselect_duty_max = 0.9979922017082572
halfselect_held1_mv = 799.805145080073
snm0_mv = 485.93338995848603
snm1_mv = 198.87028675584187
leak_q1_pa = 0.0729253896852855
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.22950919240585801

[nominal.sf]
write0_ns = 0.25252571896965037
write0_margin_mv = 418.6543595869631
write0_held_mv = 799.99734282592
write1_ns = 0.5753070900249355
write1_margin_mv = 425.674995147715
write1_held_mv = 799.9670697345482
margin_mv = 418.6543595869631
read0_ns = 1.870953993646765
read_held0_mv = 799.9973429010957
read_q0_mv = 43.97035544722803
read_held1_mv = 799.967068850998
read_q1_mv = 799.9986303670329
halfselect_qb_mv = 79.09890104464944
halfselect_duty_max = 0.9980626050382853
halfselect_held1_mv = 799.9670698886987
snm0_mv = 389.367893789807
snm1_mv = 189.16891558458016
leak_q1_pa = 0.2735188377872566
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5072154725724383

[nominal.fs]
write0_ns = 0.8802865278131797
write0_margin_mv = 411.77287669969724
write0_held_mv = 799.9999846001225
write1_ns = 0.807733550240485
write1_margin_mv = 397.0555180464481
write1_held_mv = 797.2235378320536
margin_mv = 397.0555180464481
read0_ns = 8.609276596198
read_held0_mv = 799.9999846004758
read_q0_mv = 51.64346254927906
read_held1_mv = 797.2235370500608
read_q1_mv = 799.9999971520155
halfselect_qb_mv = 100.00605693519088
halfselect_duty_max = 0.9662724481895566
halfselect_held1_mv = 797.2235370557448
snm0_mv = 437.31361779127747
snm1_mv = 110.06800649559806
leak_q1_pa = 0.01608175398404299
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06892206353572676

[fault_snm1_mv]
tt = 168.20878052576953
ss = 195.29885946034622
ff = 130.30224671321275
sf = 184.67245148135672
fs = 33.87778330042688
