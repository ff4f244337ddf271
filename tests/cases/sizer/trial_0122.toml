# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 122
batch = 7
seed = 1
tier = 2
area_um2 = 6.242500000000001
width_nm = 5675
height_nm = 1100
deck = 2
place = 0
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 300
l2 = 240
l3 = 275
l4 = 160
l5 = 195
w3 = 950
w5 = 815

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 440.67788549208814
misses = 0
mean = 465.12051160090994
sigma = 11.50749192992733

[screen.rows."hold_snm1@ss"]
worst = 198.50786522212042
misses = 0
mean = 219.7768948321861
sigma = 7.447841559744093

[screen.rows."read_held0@ss"]
worst = 799.9994818214059
misses = 0
mean = 799.999713338358
sigma = 9.365397311439556e-05

[screen.rows."read_held1@ss"]
worst = 799.1106638944884
misses = 0
mean = 799.4505042541176
sigma = 0.15754044730898129

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.917530292377073
sigma = 37.041207624244436

[screen.rows."write_t1@ss"]
worst = 0.8964033923749213
misses = 0
mean = 0.8048322149530259
sigma = 0.051267844834664594

[screen.rows."halfselect_held1@ss"]
worst = 799.1106640647259
misses = 0
mean = 799.4505043675089
sigma = 0.1575404429034614

[screen.rows."halfselect_duty@ss"]
worst = 0.9985835691913962
misses = 0
mean = 0.99956002633553
sigma = 0.0003972332500384375
edge = 0.9983683265854146

[screen.rows."write_read_16x2@ss"]
worst = -208.29701321863658
misses = 4
mean = 328.8912363937962
sigma = 198.0778011949078

[violations]
hold_snm0 = -2.9510063639706003
hold_snm1 = -0.3904334410338652
read_held0 = -7.999906797763445
read_held1 = -7.959501550036706
write_t0 = -0.9807517685346858
write_t1 = -0.9818879461108603
halfselect_held1 = -7.959501550985712
halfselect_duty = -0.4674661596715446
write_read_16x2 = -2.9724699844848463

[nominal]

[nominal.tt]
write0_ns = 0.4687563344159269
write0_margin_mv = 418.5696201432177
write0_held_mv = 799.9995229797498
write1_ns = 0.650180633892603
write1_margin_mv = 426.03392061675163
write1_held_mv = 799.849466590172
margin_mv = 418.5696201432177
read0_ns = 3.7141666052140607
read_held0_mv = 799.9995229945238
read_q0_mv = 52.74087458331487
read_held1_mv = 799.8494664472765
read_q1_mv = 799.9999245134591
halfselect_qb_mv = 103.26029004399552
halfselect_duty_max = 0.9988463837653399
halfselect_held1_mv = 799.8494665270454
snm0_mv = 473.32630508583384
snm1_mv = 217.9529713655384
leak_q1_pa = 0.07182842990814153
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.327960573559778

[nominal.ss]
write0_ns = 0.6759665756431552
write0_margin_mv = 416.7821713442529
write0_held_mv = 799.9996967423522
write1_ns = 0.8071369572803775
write1_margin_mv = 425.28430296317055
write1_held_mv = 799.534039954694
margin_mv = 416.7821713442529
read0_ns = 11.843052949038295
read_held0_mv = 799.9996967513224
read_q0_mv = 47.05686132765442
read_held1_mv = 799.5340393428351
read_q1_mv = 799.9998954552132
halfselect_qb_mv = 97.92718665464389
halfselect_duty_max = 0.9996334975585341
halfselect_held1_mv = 799.5340394437557
snm0_mv = 463.312572475937
snm1_mv = 221.4391350386253
leak_q1_pa = 0.04016713542730081
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.091859470537287

[nominal.ff]
write0_ns = 0.3257911866371703
write0_margin_mv = 418.75383946776014
write0_held_mv = 799.9989894512596
write1_ns = 0.5813209948444324
write1_margin_mv = 410.9983524707383
write1_held_mv = 799.8347279440578
margin_mv = 410.9983524707383
read0_ns = 2.6347625638314867
read_held0_mv = 799.9989894843374
read_q0_mv = 59.25478022001322
read_held1_mv = 799.8347279146301
read_q1_mv = 799.9999404045403
halfselect_qb_mv = 112.02452071635055
halfselect_duty_max = 0.9983210554346442
halfselect_held1_mv = 799.8347279837993
snm0_mv = 476.34187962169403
snm1_mv = 207.97657170954568
leak_q1_pa = 0.132497365101161
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.4169949455945958

[nominal.sf]
write0_ns = 0.25820831725239657
write0_margin_mv = 419.20670352473576
write0_held_mv = 799.9906793962239
write1_ns = 0.5656735820958119
write1_margin_mv = 425.26503234695855
write1_held_mv = 799.9746414632208
margin_mv = 419.20670352473576
read0_ns = 3.9516201878641795
read_held0_mv = 799.9906797763445
read_q0_mv = 53.51759508057164
read_held1_mv = 799.9746410733836
read_q1_mv = 799.9988013561796
halfselect_qb_mv = 103.6594830446613
halfselect_duty_max = 0.9959959276020527
halfselect_held1_mv = 799.974642584722
snm0_mv = 355.10063639706004
snm1_mv = 194.51885122323154
leak_q1_pa = 0.27856844019140714
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5165768982614387

[nominal.fs]
write0_ns = 0.9624115732657152
write0_margin_mv = 411.8466823749087
write0_held_mv = 799.9999750424511
write1_ns = 0.9056026944569879
write1_margin_mv = 397.24699844848465
write1_held_mv = 795.9501593914624
margin_mv = 397.24699844848465
read0_ns = 7.555735387306612
read_held0_mv = 799.9999750427712
read_q0_mv = 40.596454323997925
read_held1_mv = 795.9501550036706
read_q1_mv = 799.9999936901702
halfselect_qb_mv = 134.22945326278668
halfselect_duty_max = 0.9586466159671545
halfselect_held1_mv = 795.9501550985711
snm0_mv = 458.5669830192913
snm1_mv = 99.04334410338652
leak_q1_pa = 0.02896122832799988
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1241195581628536

[fault_snm1_mv]
tt = 122.77346348988124
ss = 136.31006991132648
ff = 106.62454348582725
sf = 185.08406309425354
fs = 1.9470936393081707e-07
