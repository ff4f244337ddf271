# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 294
batch = 18
seed = 1
tier = 2
area_um2 = 5.339300000000001
width_nm = 4990
height_nm = 1070
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 200
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 428.65726172885815
misses = 0
mean = 448.84592626761963
sigma = 12.182569894470877

[screen.rows."hold_snm1@ss"]
worst = 211.92059906841922
misses = 0
mean = 242.5466541814152
sigma = 11.320324751471691

[screen.rows."read_held0@ss"]
worst = 799.9997941861792
misses = 0
mean = 799.9998862681502
sigma = 3.602388389882891e-05

[screen.rows."read_held1@ss"]
worst = 798.8617745857201
misses = 0
mean = 799.2982048431135
sigma = 0.2027135443956908

[screen.rows."write_t0@ss"]
worst = 0.8073824534040615
misses = 0
mean = 0.6044933494547168
sigma = 0.09044884794559474

[screen.rows."write_t1@ss"]
worst = 0.8062770022087022
misses = 0
mean = 0.7443865276772866
sigma = 0.027513012999345197

[screen.rows."halfselect_held1@ss"]
worst = 798.8617746100931
misses = 0
mean = 799.2982048568576
sigma = 0.20271354412637665

[screen.rows."halfselect_duty@ss"]
worst = 0.994714586995542
misses = 0
mean = 0.997758844246467
sigma = 0.0010837946003749762
edge = 0.9945074604453421

[screen.rows."write_read_16x2@ss"]
worst = 415.3957552544299
misses = 0
mean = 416.3523936813568
sigma = 0.4612405326712428
read0_ns_mean = 6.377505982400282
read0_ns_sigma = 2.0009641956788333
edge = 12.380398569436782

[violations]
hold_snm0 = -3.057208908396465
hold_snm1 = -0.3735483927242535
read_held0 = -7.9999804086872555
read_held1 = -7.957084022487573
write_t0 = -0.9837498673336538
write_t1 = -0.9840536737295846
halfselect_held1 = -7.95708402261268
halfselect_duty = -0.37586301280558065
write_read_16x2 = -2.958480543266699

[nominal]

[nominal.tt]
write0_ns = 0.3974746043906716
write0_margin_mv = 417.86374211767685
write0_held_mv = 799.9998708957945
write1_ns = 0.633979653898038
write1_margin_mv = 425.5362697856898
write1_held_mv = 799.7478777882063
margin_mv = 417.86374211767685
read0_ns = 3.304710555176456
read_held0_mv = 799.999870901809
read_q0_mv = 63.24384407733225
read_held1_mv = 799.74787773841
read_q1_mv = 799.9999692037051
halfselect_qb_mv = 81.98668728314985
halfselect_duty_max = 0.9985935296863317
halfselect_held1_mv = 799.7478777549985
snm0_mv = 450.1756502343121
snm1_mv = 225.7197786195822
leak_q1_pa = 0.06367497674963918
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.0638230581091337

[nominal.ss]
write0_ns = 0.5851398855368384
write0_margin_mv = 416.3606390034437
write0_held_mv = 799.9998796360131
write1_ns = 0.7345598471385699
write1_margin_mv = 425.03471777084746
write1_held_mv = 799.4057520045707
margin_mv = 416.3606390034437
read0_ns = 5.549170108816895
read_held0_mv = 799.9998796420266
read_q0_mv = 59.54646159727489
read_held1_mv = 799.4057515876565
read_q1_mv = 799.9999828145981
halfselect_qb_mv = 82.57001811594209
halfselect_duty_max = 0.998354360461235
halfselect_held1_mv = 799.4057515958998
snm0_mv = 449.2532137109455
snm1_mv = 246.22647660687556
leak_q1_pa = 0.01527271126385148
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.3162637792351473

[nominal.ff]
write0_ns = 0.2677415855513541
write0_margin_mv = 417.3884986410497
write0_held_mv = 799.999850715261
write1_ns = 0.5832033901307057
write1_margin_mv = 409.62657127787884
write1_held_mv = 799.7501711063477
margin_mv = 409.62657127787884
read0_ns = 2.150234092593692
read_held0_mv = 799.999850721775
read_q0_mv = 67.03064268475428
read_held1_mv = 799.7501710545126
read_q1_mv = 799.9999165530111
halfselect_qb_mv = 83.14760119366446
halfselect_duty_max = 0.9977123681455851
halfselect_held1_mv = 799.75017109564
snm0_mv = 447.0340578877097
snm1_mv = 197.1609088573478
leak_q1_pa = 0.41518862495428066
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 1.3066725652147273

[nominal.sf]
write0_ns = 0.22092104471243879
write0_margin_mv = 417.5054556627488
write0_held_mv = 799.9980408084415
write1_ns = 0.5650876694576965
write1_margin_mv = 424.6656189468432
write1_held_mv = 799.9483135323293
margin_mv = 417.5054556627488
read0_ns = 1.5516374181044341
read_held0_mv = 799.9980408687255
read_q0_mv = 44.84490685295606
read_held1_mv = 799.9483127342995
read_q1_mv = 799.9986623675107
halfselect_qb_mv = 81.3474972518541
halfselect_duty_max = 0.998751712962985
halfselect_held1_mv = 799.9483135683876
snm0_mv = 394.2587388054317
snm1_mv = 209.51712715830575
leak_q1_pa = 0.5236470758402766
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9710552340094647

[nominal.fs]
write0_ns = 0.8125066333173088
write0_margin_mv = 409.72088978686423
write0_held_mv = 799.9999905808994
write1_ns = 0.797316313520767
write1_margin_mv = 395.8480543266699
write1_held_mv = 795.7084022720413
margin_mv = 395.8480543266699
read0_ns = 9.03084152213458
read_held0_mv = 799.9999905811669
read_q0_mv = 61.93149655665603
read_held1_mv = 795.7084022487572
read_q1_mv = 799.999998737835
halfselect_qb_mv = 137.8858024691359
halfselect_duty_max = 0.9494863012805581
halfselect_held1_mv = 795.708402261268
snm0_mv = 365.7208908396465
snm1_mv = 97.35483927242535
leak_q1_pa = 0.016625806634196216
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07125346170287902

[fault_snm1_mv]
tt = 187.13102227739296
ss = 213.6976787703797
ff = 155.96265317175403
sf = 206.68983452497778
fs = 45.195661080877215
