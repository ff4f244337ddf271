# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 156
batch = 9
seed = 1
tier = 2
area_um2 = 6.022900000000001
width_nm = 5330
height_nm = 1130
deck = 2
place = 3
refused = "tier 3 screen: write_t0@ss: 8 of 24 copies miss; write_read_16x2@ss: 8 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 270
l3 = 300
l4 = 190
l5 = 200
w3 = 810
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.22648916922606
misses = 0
mean = 462.92648911904996
sigma = 11.231030260910748

[screen.rows."hold_snm1@ss"]
worst = 201.80874892467884
misses = 0
mean = 225.2490981761562
sigma = 9.694234671265026

[screen.rows."read_held0@ss"]
worst = 799.9995228496878
misses = 0
mean = 799.9997329450699
sigma = 8.738810212227888e-05

[screen.rows."read_held1@ss"]
worst = 799.1755005972057
misses = 0
mean = 799.4859742041547
sigma = 0.14482177622658307

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 8
mean = 33.08606867349165
sigma = 46.88835793784459

[screen.rows."write_t1@ss"]
worst = 0.8170029436156767
misses = 0
mean = 0.7260337320322895
sigma = 0.040861475424104635

[screen.rows."halfselect_held1@ss"]
worst = 799.1755007096846
misses = 0
mean = 799.4859742756211
sigma = 0.14482177515963865

[screen.rows."halfselect_duty@ss"]
worst = 0.9988610474392772
misses = 0
mean = 0.9997207683433468
sigma = 0.0003644992293466411
edge = 0.9986272706553069

[screen.rows."write_read_16x2@ss"]
worst = -270.3369396903369
misses = 8
mean = 220.30575261877715
sigma = 242.87238963204257

[violations]
hold_snm0 = -3.0309154472738062
hold_snm1 = -0.3866385389340655
read_held0 = -7.999937787177029
read_held1 = -7.960686928684133
write_t0 = -0.9832666182195737
write_t1 = -0.9832405639269297
halfselect_held1 = -7.960686928956713
halfselect_duty = -0.4369502579271789
write_read_16x2 = -2.973624940365302

[nominal]

[nominal.tt]
write0_ns = 0.42921025104002375
write0_margin_mv = 418.54494031023745
write0_held_mv = 799.999666432869
write1_ns = 0.6349436002165305
write1_margin_mv = 424.5653033139435
write1_held_mv = 799.8330123614232
margin_mv = 418.54494031023745
read0_ns = 3.484588079080936
read_held0_mv = 799.9996664431806
read_q0_mv = 52.87690334512957
read_held1_mv = 799.8330121263464
read_q1_mv = 799.9999519881007
halfselect_qb_mv = 91.74724896836321
halfselect_duty_max = 0.9992531733587384
halfselect_held1_mv = 799.8330121665937
snm0_mv = 475.4402400399593
snm1_mv = 220.06201882963148
leak_q1_pa = 0.03505594252384281
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.1362275449101797

[nominal.ss]
write0_ns = 0.6058179323501012
write0_margin_mv = 415.0123539639111
write0_held_mv = 799.9997185674885
write1_ns = 0.7333127155397108
write1_margin_mv = 423.7589103657094
write1_held_mv = 799.5626275151378
margin_mv = 415.0123539639111
read0_ns = 21.99298035162363
read_held0_mv = 799.9997185770536
read_q0_mv = 51.66152795757035
read_held1_mv = 799.5626269486789
read_q1_mv = 799.9999286349844
halfselect_qb_mv = 89.04487513007291
halfselect_duty_max = 0.9997988734394312
halfselect_held1_mv = 799.5626270090551
snm0_mv = 461.77275029199956
snm1_mv = 227.19798565262397
leak_q1_pa = 0.022348442541009206
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.3893712181005

[nominal.ff]
write0_ns = 0.3172963862029601
write0_margin_mv = 418.4460071950163
write0_held_mv = 799.9995725840504
write1_ns = 0.587526865040374
write1_margin_mv = 410.5836285961132
write1_held_mv = 799.8051020713264
margin_mv = 410.5836285961132
read0_ns = 2.4409788606800475
read_held0_mv = 799.9995725955067
read_q0_mv = 53.788571265122634
read_held1_mv = 799.8051020414977
read_q1_mv = 799.9999638847522
halfselect_qb_mv = 95.91285820972024
halfselect_duty_max = 0.9982317816466093
halfselect_held1_mv = 799.8051020743092
snm0_mv = 483.70317676033727
snm1_mv = 202.20626086807047
leak_q1_pa = 0.0590959572943639
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18598550507049558

[nominal.sf]
write0_ns = 0.24817003890741063
write0_margin_mv = 419.2831274177493
write0_held_mv = 799.9937785801704
write1_ns = 0.5586841773552749
write1_margin_mv = 423.5897476945657
write1_held_mv = 799.9684662059941
margin_mv = 419.2831274177493
read0_ns = 5.51419258338278
read_held0_mv = 799.993778717703
read_q0_mv = 38.92034898285587
read_held1_mv = 799.9684656043505
read_q1_mv = 799.9987515051279
halfselect_qb_mv = 91.95049840273144
halfselect_duty_max = 0.9969610925763845
halfselect_held1_mv = 799.9684669213658
snm0_mv = 363.0915447273806
snm1_mv = 189.18249490555468
leak_q1_pa = 0.21448966734671782
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3977513171132641

[nominal.fs]
write0_ns = 0.8366690890213135
write0_margin_mv = 411.5877989212674
write0_held_mv = 799.9999812528615
write1_ns = 0.8379718036535166
write1_margin_mv = 397.3624940365302
write1_held_mv = 796.0686971775488
margin_mv = 397.3624940365302
read0_ns = 8.184278161231958
read_held0_mv = 799.9999812531706
read_q0_mv = 51.09891820493069
read_held1_mv = 796.0686928684133
read_q1_mv = 799.999996930547
halfselect_qb_mv = 125.36281859070472
halfselect_duty_max = 0.9555950257927179
halfselect_held1_mv = 796.0686928956713
snm0_mv = 442.80693034799356
snm1_mv = 98.66385389340655
leak_q1_pa = 0.015082119581011355
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06463789988625128

[fault_snm1_mv]
tt = 134.18899128100756
ss = 172.85931905358512
ff = 86.94606178178547
sf = 182.2009890947972
fs = 3.6403951784560084e-07
