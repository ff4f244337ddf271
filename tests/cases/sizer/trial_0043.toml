# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 43
batch = 2
seed = 1
tier = 2
area_um2 = 6.739000000000001
width_nm = 5860
height_nm = 1150
deck = 2
place = 3
refused = "tier 3 screen: write_t0@ss: 7 of 24 copies miss; write_read_16x2@ss: 7 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 430
l1 = 200
l2 = 310
l3 = 275
l4 = 260
l5 = 235
w3 = 1190
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 437.17103914100016
misses = 0
mean = 455.88655132017607
sigma = 10.203153725266107

[screen.rows."hold_snm1@ss"]
worst = 212.99802438882563
misses = 0
mean = 225.31546255792824
sigma = 6.547584481418878

[screen.rows."read_held0@ss"]
worst = 799.9997145663141
misses = 0
mean = 799.9998155109544
sigma = 5.213143177173084e-05

[screen.rows."read_held1@ss"]
worst = 798.6103094180918
misses = 0
mean = 799.2287900073136
sigma = 0.23433775717313354

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 7
mean = 28.941058224831693
sigma = 45.26747712789304

[screen.rows."write_t1@ss"]
worst = 0.8384394425683865
misses = 0
mean = 0.725560157250864
sigma = 0.04737712139193766

[screen.rows."halfselect_held1@ss"]
worst = 798.6103094931507
misses = 0
mean = 799.2287900827424
sigma = 0.23433775495179024

[screen.rows."halfselect_duty@ss"]
worst = 0.9876462938264012
misses = 0
mean = 0.9928537381347269
sigma = 0.0020118017702406804
edge = 0.9868183328240049

[screen.rows."write_read_16x2@ss"]
worst = -260.64137179075533
misses = 7
mean = 212.85616174066004
sigma = 251.33846773976472

[violations]
hold_snm0 = -3.0039187220260533
hold_snm1 = -0.811400837151622
read_held0 = -7.999967475119788
read_held1 = -7.972071969004611
write_t0 = -0.9885864213832073
write_t1 = -0.9828193969293872
halfselect_held1 = -7.972071969084644
halfselect_duty = -0.6547556509673591
write_read_16x2 = -2.722879514923716

[nominal]

[nominal.tt]
write0_ns = 0.35563717633899117
write0_margin_mv = 419.60095894825855
write0_held_mv = 799.9998096844912
write1_ns = 0.6580953922026822
write1_margin_mv = 431.0700532458106
write1_held_mv = 799.722759425199
margin_mv = 419.60095894825855
read0_ns = 2.1088891818715325
read_held0_mv = 799.9998097010827
read_q0_mv = 77.20336255697158
read_held1_mv = 799.7227592995458
read_q1_mv = 799.9997956948527
halfselect_qb_mv = 81.58046667238575
halfselect_duty_max = 0.9967057099565864
halfselect_held1_mv = 799.7227594397567
snm0_mv = 470.8415279857133
snm1_mv = 216.27836735538986
leak_q1_pa = 0.19529321736155847
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 6.329456329238467

[nominal.ss]
write0_ns = 0.5012238763095045
write0_margin_mv = 372.2879514923716
write0_held_mv = 799.9998299475609
write1_ns = 0.7275987191538036
write1_margin_mv = 431.5544001331176
write1_held_mv = 799.2508357874596
margin_mv = 372.2879514923716
read0_ns = 24.17606516201974
read_held0_mv = 799.9998299681537
read_q0_mv = 76.21172134182586
read_held1_mv = 799.2508358237167
read_q1_mv = 799.9999079929132
halfselect_qb_mv = 83.22856817145468
halfselect_duty_max = 0.9930216325446963
halfselect_held1_mv = 799.2508358933042
snm0_mv = 457.5262983742767
snm1_mv = 225.30667045308394
leak_q1_pa = 0.03719810917623967
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 5.641568691934555

[nominal.ff]
write0_ns = 0.25802871804522276
write0_margin_mv = 418.13241035771557
write0_held_mv = 799.999764577014
write1_ns = 0.5938882179533351
write1_margin_mv = 409.7920475612945
write1_held_mv = 799.7956602562788
margin_mv = 409.7920475612945
read0_ns = 1.441061833685282
read_held0_mv = 799.9997645944474
read_q0_mv = 80.53817250946643
read_held1_mv = 799.7956600847594
read_q1_mv = 799.9994880531358
halfselect_qb_mv = 82.05518966955228
halfselect_duty_max = 0.9977431623265147
halfselect_held1_mv = 799.7956604080249
snm0_mv = 485.3276439027928
snm1_mv = 205.4983315428897
leak_q1_pa = 1.1105140244882516
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 3.4950033524814335

[nominal.sf]
write0_ns = 0.22646069459547213
write0_margin_mv = 418.4423057262731
write0_held_mv = 799.9967473372004
write1_ns = 0.5619287738364136
write1_margin_mv = 430.74580476959335
write1_held_mv = 799.9355924602944
margin_mv = 418.4423057262731
read0_ns = 3.1769871735640436
read_held0_mv = 799.9967475119788
read_q0_mv = 50.273733992773046
read_held1_mv = 799.9355903163532
read_q1_mv = 799.9917054262673
halfselect_qb_mv = 80.798424850851
halfselect_duty_max = 0.9937293631955981
halfselect_held1_mv = 799.9355969266264
snm0_mv = 360.3918722026053
snm1_mv = 158.498855790075
leak_q1_pa = 2.058075064537146
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.8165105003140485

[nominal.fs]
write0_ns = 0.5706789308396374
write0_margin_mv = 415.3782671842441
write0_held_mv = 799.9999882261585
write1_ns = 0.8590301535306395
write1_margin_mv = 393.6440153345958
write1_held_mv = 797.2071999241299
margin_mv = 393.6440153345958
read0_ns = 3.9814751033649856
read_held0_mv = 799.9999882268694
read_q0_mv = 77.03510142571797
read_held1_mv = 797.2071969004611
read_q1_mv = 799.9999937063153
halfselect_qb_mv = 96.17179902755275
halfselect_duty_max = 0.977375565096736
halfselect_held1_mv = 797.2071969084644
snm0_mv = 458.69140152368163
snm1_mv = 141.1400837151622
leak_q1_pa = 0.024684464541846474
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.10579056929910971

[fault_snm1_mv]
tt = 203.01665520067866
ss = 213.72314551184095
ff = 190.5620217050126
sf = 157.8394935962506
fs = 89.59525530341712
