# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 140
batch = 8
seed = 1
tier = 2
area_um2 = 6.3736
width_nm = 5140
height_nm = 1240
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 325
l3 = 215
l4 = 340
l5 = 180
w3 = 590
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.0290968778541
misses = 0
mean = 466.8581705527428
sigma = 8.788394980658635

[screen.rows."hold_snm1@ss"]
worst = 213.62021370402388
misses = 0
mean = 237.2376193835467
sigma = 8.583009122338652

[screen.rows."read_held0@ss"]
worst = 799.999590674995
misses = 0
mean = 799.99974387894
sigma = 7.257488311693262e-05

[screen.rows."read_held1@ss"]
worst = 799.6508371423208
misses = 0
mean = 799.7661863325955
sigma = 0.05289195397958054

[screen.rows."write_t0@ss"]
worst = 0.6983478880391427
misses = 0
mean = 0.5821311346515132
sigma = 0.05412836597235891

[screen.rows."write_t1@ss"]
worst = 0.7563024593671344
misses = 0
mean = 0.7283860299003084
sigma = 0.01881597490563319

[screen.rows."halfselect_held1@ss"]
worst = 799.6508372073124
misses = 0
mean = 799.7661863752521
sigma = 0.05289195353595967

[screen.rows."halfselect_duty@ss"]
worst = 0.9992576092481613
misses = 0
mean = 0.9997556110223135
sigma = 0.000226217813047263
edge = 0.9990769575831717

[screen.rows."write_read_16x2@ss"]
worst = 416.90610439601784
misses = 0
mean = 417.6496517399804
sigma = 0.38501327665119145
read0_ns_mean = 6.277752686502498
read0_ns_sigma = 3.6577462956622813
edge = 17.25099157348934

[violations]
hold_snm0 = -3.3515672414330755
hold_snm1 = -0.2546806543149886
read_held0 = -7.999967388073283
read_held1 = -7.958942257781782
write_t0 = -0.9854678279510156
write_t1 = -0.9847167421437633
halfselect_held1 = -7.958942259007139
halfselect_duty = -0.18601930415630297
write_read_16x2 = -2.9828566874927804

[nominal]

[nominal.tt]
write0_ns = 0.4050775446603083
write0_margin_mv = 419.36066767662555
write0_held_mv = 799.9997646585479
write1_ns = 0.6366818775415481
write1_margin_mv = 422.56685489323064
write1_held_mv = 799.8851978386027
margin_mv = 419.36066767662555
read0_ns = 3.694711913192293
read_held0_mv = 799.9997646657781
read_q0_mv = 53.973528688959
read_held1_mv = 799.8851977934535
read_q1_mv = 799.9999537579125
halfselect_qb_mv = 77.83580774674337
halfselect_duty_max = 0.9992683371528983
halfselect_held1_mv = 799.8851978178332
snm0_mv = 471.41656889545106
snm1_mv = 221.88177776478892
leak_q1_pa = 0.07289767982046078
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 2.3624987582752888

[nominal.ss]
write0_ns = 0.5744791717941027
write0_margin_mv = 417.70130590776887
write0_held_mv = 799.9997327530538
write1_ns = 0.7229085066437761
write1_margin_mv = 421.6085770040955
write1_held_mv = 799.7934490933322
margin_mv = 417.70130590776887
read0_ns = 4.710722407207427
read_held0_mv = 799.99973276121
read_q0_mv = 49.23815405878002
read_held1_mv = 799.7934489921523
read_q1_mv = 799.9999257915938
halfselect_qb_mv = 77.37636281041799
halfselect_duty_max = 0.999552171677351
halfselect_held1_mv = 799.7934490292437
snm0_mv = 466.93011763065965
snm1_mv = 238.88947384077275
leak_q1_pa = 0.0408026877948793
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.188147356547708

[nominal.ff]
write0_ns = 0.2841124366383472
write0_margin_mv = 419.38751451072903
write0_held_mv = 799.9997659402054
write1_ns = 0.5882314870008258
write1_margin_mv = 410.63032886558904
write1_held_mv = 799.7762937390175
margin_mv = 410.63032886558904
read0_ns = 2.690597238682784
read_held0_mv = 799.9997659469659
read_q0_mv = 58.63729557673686
read_held1_mv = 799.7762937057095
read_q1_mv = 799.9999681405521
halfselect_qb_mv = 79.18656052153206
halfselect_duty_max = 0.9973020208999515
halfselect_held1_mv = 799.7762937219263
snm0_mv = 462.7988550904287
snm1_mv = 189.0794185430528
leak_q1_pa = 0.13502874132900483
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.4249595032366686

[nominal.sf]
write0_ns = 0.23848742707895632
write0_margin_mv = 420.0104583542934
write0_held_mv = 799.9967387172543
write1_ns = 0.5739843580591213
write1_margin_mv = 421.2985436403821
write1_held_mv = 799.9752493456285
margin_mv = 420.0104583542934
read0_ns = 2.004603678463127
read_held0_mv = 799.9967388073283
read_q0_mv = 45.98938049097921
read_held1_mv = 799.97524849821
read_q1_mv = 799.9991438499502
halfselect_qb_mv = 77.80332485771063
halfselect_duty_max = 0.9992700135335326
halfselect_held1_mv = 799.9752490007921
snm0_mv = 395.15672414330754
snm1_mv = 213.3322901000334
leak_q1_pa = 0.3095924546270977
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5741106698496677

[nominal.fs]
write0_ns = 0.7266086024492218
write0_margin_mv = 412.4046867802612
write0_held_mv = 799.9999812206119
write1_ns = 0.7641628928118394
write1_margin_mv = 398.28566874927805
write1_held_mv = 795.8942258022786
margin_mv = 398.28566874927805
read0_ns = 7.196255697438488
read_held0_mv = 799.9999812208393
read_q0_mv = 46.11649072547617
read_held1_mv = 795.8942257781782
read_q1_mv = 799.9999966641691
halfselect_qb_mv = 158.93121693121705
halfselect_duty_max = 0.9305019304156303
halfselect_held1_mv = 795.8942259007139
snm0_mv = 410.0657058646604
snm1_mv = 85.46806543149886
leak_q1_pa = 0.03607078102675676
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.154589646389082

[fault_snm1_mv]
tt = 155.99577751201593
ss = 194.59977742727182
ff = 111.01701095925985
sf = 206.12032382012777
fs = 6.791026482303748
