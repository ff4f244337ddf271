# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 71
batch = 4
seed = 1
tier = 2
area_um2 = 6.243250000000001
width_nm = 5525
height_nm = 1130
deck = 1
place = 3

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
hold_snm0 = -3.238322340177334
hold_snm1 = -0.551504538764907
read_held0 = -7.999970452151409
read_held1 = -7.974018776188817
write_t0 = -0.9915376495999356
write_t1 = -0.9855949923631684
halfselect_held1 = -7.97401877646605
halfselect_duty = -0.586340694636106
write_read_16x2 = -2.9639814426738043

[nominal]

[nominal.tt]
write0_ns = 0.24403944104731856
write0_margin_mv = 417.67005654999167
write0_held_mv = 799.9997802082537
write1_ns = 0.608636499263369
write1_margin_mv = 425.12212339607635
write1_held_mv = 799.8558891045406
margin_mv = 417.67005654999167
read0_ns = 1.6053402570146886
read_held0_mv = 799.9997802201656
read_q0_mv = 69.01857328059774
read_held1_mv = 799.8558886778143
read_q1_mv = 799.9995627856872
halfselect_qb_mv = 79.81388085805054
halfselect_duty_max = 0.998564163222909
halfselect_held1_mv = 799.8558889158597
snm0_mv = 483.7100009330417
snm1_mv = 212.6136496351197
leak_q1_pa = 0.3603558423881381
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 11.67922075183954

[nominal.ss]
write0_ns = 0.36426744110452525
write0_margin_mv = 417.1272354763207
write0_held_mv = 799.9997772204606
write1_ns = 0.6782298963721303
write1_margin_mv = 424.54241153267367
write1_held_mv = 799.6942913321499
margin_mv = 417.1272354763207
read0_ns = 2.4085025489676326
read_held0_mv = 799.9997772323185
read_q0_mv = 61.61412597193517
read_held1_mv = 799.6942910821028
read_q1_mv = 799.999783858643
halfselect_qb_mv = 79.63551188299823
halfselect_duty_max = 0.9983652839437127
halfselect_held1_mv = 799.694291207164
snm0_mv = 463.25672963485266
snm1_mv = 225.8779492190166
leak_q1_pa = 0.08219813718568503
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 12.469473684210527

[nominal.ff]
write0_ns = 0.1648449272652428
write0_margin_mv = 416.40088701151745
write0_held_mv = 799.9997645586659
write1_ns = 0.5547315771110846
write1_margin_mv = 410.0820745734549
write1_held_mv = 799.8119609372312
margin_mv = 410.0820745734549
read0_ns = 1.1815227842545255
read_held0_mv = 799.9997645717764
read_q0_mv = 76.21192088659531
read_held1_mv = 799.8119601440379
read_q1_mv = 799.9990632244861
halfselect_qb_mv = 80.81532264434095
halfselect_duty_max = 0.9976512035354972
halfselect_held1_mv = 799.8119606318562
snm0_mv = 499.84461127402676
snm1_mv = 192.35626046129562
leak_q1_pa = 1.5980185924524548
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 5.029249184489607

[nominal.sf]
write0_ns = 0.13515988916728183
write0_margin_mv = 416.1338678250474
write0_held_mv = 799.9970451827504
write1_ns = 0.5371524859238832
write1_margin_mv = 424.13272325319616
write1_held_mv = 799.9558082487799
margin_mv = 416.1338678250474
read0_ns = 1.0078225211984488
read_held0_mv = 799.9970452151409
read_q0_mv = 26.813242297165836
read_held1_mv = 799.9557988996759
read_q1_mv = 799.9876859462667
halfselect_qb_mv = 79.78653481762203
halfselect_duty_max = 0.9952040743082762
halfselect_held1_mv = 799.9558066478726
snm0_mv = 383.8322340177334
snm1_mv = 162.6858955012486
leak_q1_pa = 2.449334138288073
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.542064387557411

[nominal.fs]
write0_ns = 0.4231175200032187
write0_margin_mv = 414.4387991343462
write0_held_mv = 799.9999834686283
write1_ns = 0.7202503818415806
write1_margin_mv = 396.3981442673804
write1_held_mv = 797.401877258751
margin_mv = 396.3981442673804
read0_ns = 2.922341566304837
read_held0_mv = 799.99998346923
read_q0_mv = 67.73288224919105
read_held1_mv = 797.4018776188817
read_q1_mv = 799.9999816366482
halfselect_qb_mv = 96.98456790123464
halfselect_duty_max = 0.9705340694636106
halfselect_held1_mv = 797.4018776466049
snm0_mv = 446.209208269833
snm1_mv = 115.1504538764907
leak_q1_pa = 0.06401303098702016
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.2743425992699265

[fault_snm1_mv]
tt = 165.3271199115796
ss = 193.4375242305232
ff = 128.3439203889853
sf = 159.18030280459456
fs = 34.685721207440096
