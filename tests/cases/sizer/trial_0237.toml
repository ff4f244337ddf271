# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 237
batch = 14
seed = 1
tier = 2
area_um2 = 5.339300000000001
width_nm = 4990
height_nm = 1070
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 275
l3 = 200
l4 = 255
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 430.0901835032671
misses = 0
mean = 451.06677606432277
sigma = 12.50376826174195

[screen.rows."hold_snm1@ss"]
worst = 206.96056896816387
misses = 0
mean = 238.20521013898127
sigma = 11.490808428667716

[screen.rows."read_held0@ss"]
worst = 799.9998104381668
misses = 0
mean = 799.9998952176747
sigma = 3.308892024688836e-05

[screen.rows."read_held1@ss"]
worst = 798.8543680267745
misses = 0
mean = 799.2955602359787
sigma = 0.20369368387817052

[screen.rows."write_t0@ss"]
worst = 0.8001711659576607
misses = 0
mean = 0.6092481648316438
sigma = 0.08555145436064676

[screen.rows."write_t1@ss"]
worst = 0.8060052532140958
misses = 0
mean = 0.7447542075070608
sigma = 0.027271828204661445

[screen.rows."halfselect_held1@ss"]
worst = 798.8543680487874
misses = 0
mean = 799.2955602196773
sigma = 0.20369366782260992

[screen.rows."halfselect_duty@ss"]
worst = 0.9947478985413909
misses = 0
mean = 0.9977011553710327
sigma = 0.0010668030864496956
edge = 0.9945007461116836

[screen.rows."write_read_16x2@ss"]
worst = 415.8201141604249
misses = 0
mean = 416.7948772145708
sigma = 0.4664931534259955
read0_ns_mean = 6.046060342231821
read0_ns_sigma = 1.5642036530251073
edge = 10.738671301307143

[violations]
hold_snm0 = -3.0609354768527317
hold_snm1 = -0.28550237496118586
read_held0 = -7.999982058703154
read_held1 = -7.949810695097174
write_t0 = -0.9838006228754672
write_t1 = -0.9840407902602988
halfselect_held1 = -7.949810696514176
halfselect_duty = -0.23975216498970942
write_read_16x2 = -2.9584761421600714

[nominal]

[nominal.tt]
write0_ns = 0.40285213366828465
write0_margin_mv = 418.327588372161
write0_held_mv = 799.9998812502297
write1_ns = 0.6344253648170053
write1_margin_mv = 425.5362460773107
write1_held_mv = 799.7411244961515
margin_mv = 418.327588372161
read0_ns = 3.3479354846822673
read_held0_mv = 799.9998812553821
read_q0_mv = 62.09822099706874
read_held1_mv = 799.7411245245466
read_q1_mv = 799.999969195248
halfselect_qb_mv = 82.04520759272928
halfselect_duty_max = 0.9981920449063182
halfselect_held1_mv = 799.7411245411992
snm0_mv = 452.042057847694
snm1_mv = 219.03048008035577
leak_q1_pa = 0.06373474520932243
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 2.065564281662462

[nominal.ss]
write0_ns = 0.5904078313934651
write0_margin_mv = 416.8020964516177
write0_held_mv = 799.9998890651642
write1_ns = 0.734992057526739
write1_margin_mv = 425.03474517068787
write1_held_mv = 799.4036279079895
margin_mv = 416.8020964516177
read0_ns = 5.523415544380455
read_held0_mv = 799.9998890704592
read_q0_mv = 58.900100518274876
read_held1_mv = 799.4036281250337
read_q1_mv = 799.9999828130515
halfselect_qb_mv = 82.521202584065
halfselect_duty_max = 0.9983534570783377
halfselect_held1_mv = 799.4036281326635
snm0_mv = 451.55148669297347
snm1_mv = 241.94227164974046
leak_q1_pa = 0.015277838999529536
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.317803687937201

[nominal.ff]
write0_ns = 0.2754925826167334
write0_margin_mv = 417.8695899238302
write0_held_mv = 799.9998629010222
write1_ns = 0.5837979107270286
write1_margin_mv = 409.6260678488237
write1_held_mv = 799.7273359440939
margin_mv = 409.6260678488237
read0_ns = 2.1868163806076524
read_held0_mv = 799.9998629067607
read_q0_mv = 65.45173372215888
read_held1_mv = 799.7273358916826
read_q1_mv = 799.9999164825018
halfselect_qb_mv = 83.37111995306967
halfselect_duty_max = 0.9970739968121052
halfselect_held1_mv = 799.7273359330733
snm0_mv = 448.38407269535327
snm1_mv = 188.22433238096383
leak_q1_pa = 0.41590311439938027
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 1.308928783484166

[nominal.sf]
write0_ns = 0.22817743140528002
write0_margin_mv = 418.0282572619621
write0_held_mv = 799.998205818451
write1_ns = 0.5661240064325028
write1_margin_mv = 424.66566565512255
write1_held_mv = 799.948209379842
margin_mv = 418.0282572619621
read0_ns = 1.5434173288144706
read_held0_mv = 799.9982058703154
read_q0_mv = 44.474534575682426
read_held1_mv = 799.9482085837546
read_q1_mv = 799.9986623595249
halfselect_qb_mv = 81.34776646678758
halfselect_duty_max = 0.9987266752868891
halfselect_held1_mv = 799.9482094175529
snm0_mv = 401.01126812101114
snm1_mv = 209.04785949635914
leak_q1_pa = 0.5236509065952735
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.9710574568853146

[nominal.fs]
write0_ns = 0.8099688562266412
write0_margin_mv = 410.14356944497257
write0_held_mv = 799.999991192936
write1_ns = 0.7979604869850618
write1_margin_mv = 395.8476142160071
write1_held_mv = 794.9810695433398
margin_mv = 395.8476142160071
read0_ns = 9.014598029708225
read_held0_mv = 799.9999911932181
read_q0_mv = 61.973974116986575
read_held1_mv = 794.9810695097174
read_q1_mv = 799.9999987109567
halfselect_qb_mv = 190.92811089619616
halfselect_duty_max = 0.935875216498971
halfselect_held1_mv = 794.9810696514177
snm0_mv = 366.09354768527317
snm1_mv = 88.55023749611858
leak_q1_pa = 0.01794322517255272
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.07689989884695088

[fault_snm1_mv]
tt = 179.89988633025112
ss = 208.56501676460726
ff = 146.87859282538093
sf = 205.95201518281937
fs = 36.84872495140606
