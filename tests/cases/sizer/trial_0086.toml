# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 86
batch = 5
seed = 1
tier = 1
area_um2 = 6.3843499999999995
width_nm = 5365
height_nm = 1190
deck = 1
place = 0
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 305
l2 = 325
l3 = 275
l4 = 285
l5 = 180
w3 = 495
w5 = 740

[violations]
hold_snm0 = -3.3928203874403717
hold_snm1 = -0.1530259104441491
read_held0 = -7.999968508612447
read_held1 = -7.949149169622018
write_t0 = -0.9925060563948008
write_t1 = -0.9855972874353225
halfselect_held1 = 7.9999998389302664
halfselect_duty = 0.06307064840197607
write_read_16x2 = -2.973982668799325

[nominal]

[nominal.tt]
write0_ns = 0.22295109613994768
write0_margin_mv = 419.34859619451566
write0_held_mv = 799.999787170792
write1_ns = 0.6132534145727533
write1_margin_mv = 422.77650270931645
write1_held_mv = 799.8624058438671
margin_mv = 419.34859619451566
read0_ns = 1.628100301064336
read_held0_mv = 799.9997871830158
read_q0_mv = 74.10279809478088
read_held1_mv = 799.862405381878
read_q1_mv = 799.9995948937362
halfselect_qb_mv = 79.85381555885135
halfselect_duty_max = 0.9982956731691957
halfselect_held1_mv = 799.8624055931973
snm0_mv = 507.9420706931953
snm1_mv = 197.36142043629283
leak_q1_pa = 0.34352850952331
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 11.13439054496534

[nominal.ss]
write0_ns = 0.3267055526996341
write0_margin_mv = 418.7668088207444
write0_held_mv = 799.9997628612424
write1_ns = 0.6796376949684628
write1_margin_mv = 421.97994035375876
write1_held_mv = 799.7484573538526
margin_mv = 418.7668088207444
read0_ns = 2.0537128860075455
read_held0_mv = 799.9997628704542
read_q0_mv = 56.72056470947199
read_held1_mv = 799.7484570210431
read_q1_mv = 799.9996955685095
halfselect_qb_mv = 79.19506340579716
halfselect_duty_max = 0.9997295467182994
halfselect_held1_mv = 799.7484572115374
snm0_mv = 485.8670521719907
snm1_mv = 211.8200908681196
leak_q1_pa = 0.11834948215600402
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 17.95363987325544

[nominal.ff]
write0_ns = 0.1463844241591552
write0_margin_mv = 418.21055614930157
write0_held_mv = 799.9997837905622
write1_ns = 0.5577995287105466
write1_margin_mv = 410.04811726816814
write1_held_mv = 799.7483742354874
margin_mv = 410.04811726816814
read0_ns = 1.260510791663819
read_held0_mv = 799.9997838031937
read_q0_mv = 84.45483359668349
read_held1_mv = 799.7483736708564
read_q1_mv = 799.9994259418047
halfselect_qb_mv = 81.55007108583621
halfselect_duty_max = 0.9954525716602802
halfselect_held1_mv = 799.7483740143072
snm0_mv = 520.4624718421421
snm1_mv = 171.265469397017
leak_q1_pa = 1.000049137855349
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 3.1473671534676813

[nominal.sf]
write0_ns = 0.12547055017108555
write0_margin_mv = 418.3947908907303
write0_held_mv = 799.9968508234582
write1_ns = 0.5416779674684591
write1_margin_mv = 421.54604178156205
write1_held_mv = 799.9657312978942
margin_mv = 418.3947908907303
read0_ns = 1.057336098672053
read_held0_mv = 799.9968508612448
read_q0_mv = 30.250918580366452
read_held1_mv = 799.9657243804855
read_q1_mv = 799.9925962559462
halfselect_qb_mv = 79.80682047611187
halfselect_duty_max = 0.9958279840648174
halfselect_held1_mv = 799.9657294157632
snm0_mv = 399.28203874403715
snm1_mv = 165.56037067611453
leak_q1_pa = 1.5343348684302645
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.8452825833536974

[nominal.fs]
write0_ns = 0.37469718025995746
write0_margin_mv = 416.06996926838514
write0_held_mv = 799.9999838930322
write1_ns = 0.7201356282338764
write1_margin_mv = 397.3982668799325
write1_held_mv = 794.9149147588317
margin_mv = 397.3982668799325
read0_ns = 2.425932410920339
read_held0_mv = 799.9999838934732
read_q0_mv = 65.65617672859858
read_held1_mv = 794.9149169622018
read_q1_mv = 799.9999716779321
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.9055929351598024
halfselect_held1_mv = -799.9999838930266
snm0_mv = 472.5699766096715
snm1_mv = 75.30259104441491
leak_q1_pa = 0.10473687477530202
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.44887235006880705

[fault_snm1_mv]
tt = 139.1092748711022
ss = 176.08600487896203
ff = 92.56843032448214
sf = 161.35530850813612
fs = 8.299628848675524e-07
