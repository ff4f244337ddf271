# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 254
batch = 15
seed = 1
tier = 2
area_um2 = 5.328600000000001
width_nm = 4980
height_nm = 1070
deck = 3
place = 2

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 240
l2 = 260
l3 = 215
l4 = 255
l5 = 200
w3 = 445
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 445.63761531796536
misses = 0
mean = 463.99404269578014
sigma = 9.486695712409698

[screen.rows."hold_snm1@ss"]
worst = 205.4794198580634
misses = 0
mean = 233.31257664441694
sigma = 10.105382413330446

[screen.rows."read_held0@ss"]
worst = 799.9997939214492
misses = 0
mean = 799.9998862825206
sigma = 3.615803322388693e-05

[screen.rows."read_held1@ss"]
worst = 798.8646274137158
misses = 0
mean = 799.3001903035102
sigma = 0.20214241323040757

[screen.rows."write_t0@ss"]
worst = 0.8072265543450357
misses = 0
mean = 0.6043147973877996
sigma = 0.09031981939984697

[screen.rows."write_t1@ss"]
worst = 0.8245400882331495
misses = 0
mean = 0.7566611138387914
sigma = 0.03046447775157355

[screen.rows."halfselect_held1@ss"]
worst = 798.8646275061676
misses = 0
mean = 799.3001903576815
sigma = 0.20214240982880738

[screen.rows."halfselect_duty@ss"]
worst = 0.9928825618699193
misses = 0
mean = 0.9968675334627429
sigma = 0.001355355204922983
edge = 0.992801467847974

[screen.rows."write_read_16x2@ss"]
worst = 415.4000964522223
misses = 0
mean = 416.22492199543893
sigma = 0.3945055778677758
read0_ns_mean = 5.546158822310226
read0_ns_sigma = 1.3457266468495823
edge = 9.583338762858972

[violations]
hold_snm0 = -3.3468893253647987
hold_snm1 = -0.3527174245874656
read_held0 = -7.9999803258950655
read_held1 = -7.956629869087355
write_t0 = -0.9840521476888979
write_t1 = -0.9836014779217609
halfselect_held1 = -7.956629869584716
halfselect_duty = -0.3225357708930965
write_read_16x2 = -2.958616185357387

[nominal]

[nominal.tt]
write0_ns = 0.3972185038973919
write0_margin_mv = 417.8070781781685
write0_held_mv = 799.9998707012968
write1_ns = 0.6411012775848377
write1_margin_mv = 425.47031797298683
write1_held_mv = 799.7481610480812
margin_mv = 417.8070781781685
read0_ns = 3.206432984567755
read_held0_mv = 799.9998707066072
read_q0_mv = 60.3295640276239
read_held1_mv = 799.7481610471984
read_q1_mv = 799.9999235928092
halfselect_qb_mv = 81.98769348765869
halfselect_duty_max = 0.9983746437355876
halfselect_held1_mv = 799.7481610890667
snm0_mv = 466.38005184217195
snm1_mv = 220.95048677713407
leak_q1_pa = 0.12664218632107982
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 4.104475304303826

[nominal.ss]
write0_ns = 0.5850756956374479
write0_margin_mv = 416.24053131347574
write0_held_mv = 799.999879547372
write1_ns = 0.7446596597792876
write1_margin_mv = 424.96329851420643
write1_held_mv = 799.4074440849984
margin_mv = 416.24053131347574
read0_ns = 4.988206914167662
read_held0_mv = 799.9998795520427
read_q0_mv = 52.78807909294745
read_held1_mv = 799.4074438214099
read_q1_mv = 799.9999232911454
halfselect_qb_mv = 82.61007064235261
halfselect_duty_max = 0.9977961424738169
halfselect_held1_mv = 799.4074438632471
snm0_mv = 463.84776262667543
snm1_mv = 236.25014385601307
leak_q1_pa = 0.05174483494126848
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 7.847765578376415

[nominal.ff]
write0_ns = 0.26493284812953455
write0_margin_mv = 417.4254229174044
write0_held_mv = 799.999850168896
write1_ns = 0.5878377663121341
write1_margin_mv = 409.61411595435436
write1_held_mv = 799.749438303389
margin_mv = 409.61411595435436
read0_ns = 2.174911942799909
read_held0_mv = 799.9998501756619
read_q0_mv = 67.7429114232367
read_held1_mv = 799.7494382349557
read_q1_mv = 799.9998981154963
halfselect_qb_mv = 83.1532202308143
halfselect_duty_max = 0.997466410510242
halfselect_held1_mv = 799.7494382885609
snm0_mv = 464.26790431322644
snm1_mv = 195.18786090328894
leak_q1_pa = 0.3979546726873284
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 1.2524342473419139

[nominal.sf]
write0_ns = 0.22090809253143462
write0_margin_mv = 417.665581103732
write0_held_mv = 799.9980325170901
write1_ns = 0.5699812238025572
write1_margin_mv = 424.5926373399419
write1_held_mv = 799.9475623083371
margin_mv = 417.665581103732
read0_ns = 1.621311185445606
read_held0_mv = 799.9980325895066
read_q0_mv = 49.24273158619014
read_held1_mv = 799.9475611135705
read_q1_mv = 799.9977500739925
halfselect_qb_mv = 81.35227360696099
halfselect_duty_max = 0.9984206492081285
halfselect_held1_mv = 799.9475624904347
snm0_mv = 395.17237119716197
snm1_mv = 200.76002084651046
leak_q1_pa = 0.766511019603924
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 1.4214240312865922

[nominal.fs]
write0_ns = 0.7973926155551041
write0_margin_mv = 410.31436846765155
write0_held_mv = 799.9999910335433
write1_ns = 0.8199261039119534
write1_margin_mv = 395.86161853573867
write1_held_mv = 795.6629870509875
margin_mv = 395.86161853573867
read0_ns = 7.20474563862183
read_held0_mv = 799.9999910337119
read_q0_mv = 49.855240834375145
read_held1_mv = 795.6629869087355
read_q1_mv = 799.999996245305
halfselect_qb_mv = 141.0875202593194
halfselect_duty_max = 0.9441535770893097
halfselect_held1_mv = 795.6629869584716
snm0_mv = 394.68893253647985
snm1_mv = 95.27174245874656
leak_q1_pa = 0.03073257794083961
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.13171105700425625

[fault_snm1_mv]
tt = 184.39267792292037
ss = 207.7668087497411
ff = 154.56815112086394
sf = 198.34702767635252
fs = 42.775871202426096
