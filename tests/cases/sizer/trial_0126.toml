# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 126
batch = 7
seed = 1
tier = 1
area_um2 = 5.84415
width_nm = 5265
height_nm = 1110
deck = 3
place = 0
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 260
l3 = 285
l4 = 255
l5 = 180
w3 = 715
w5 = 740

[violations]
hold_snm0 = -3.4527719419912364
hold_snm1 = -0.03156432708131675
read_held0 = -7.999974743792089
read_held1 = -7.924855532777275
write_t0 = -0.9836684792837296
write_t1 = -0.983417522336355
halfselect_held1 = 7.999999891748194
halfselect_duty = 0.49895050288736864
write_read_16x2 = -2.9727426437346303

[nominal]

[nominal.tt]
write0_ns = 0.4172535581164478
write0_margin_mv = 418.26609698662173
write0_held_mv = 799.9998429365513
write1_ns = 0.64337894006988
write1_margin_mv = 424.30593612528986
write1_held_mv = 799.8066378337156
margin_mv = 418.26609698662173
read0_ns = 3.550243218208891
read_held0_mv = 799.9998429412968
read_q0_mv = 54.33855117451747
read_held1_mv = 799.8066376376106
read_q1_mv = 799.9999082195576
halfselect_qb_mv = 81.7855915210542
halfselect_duty_max = 0.9981852546334267
halfselect_held1_mv = 799.8066376961078
snm0_mv = 500.4148194244639
snm1_mv = 199.42440773679766
leak_q1_pa = 0.07301781792048989
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.3666417165668663

[nominal.ss]
write0_ns = 0.5884795537125793
write0_margin_mv = 416.6244232674531
write0_held_mv = 799.9998290846618
write1_ns = 0.7394005770309207
write1_margin_mv = 423.4987529852857
write1_held_mv = 799.6323715081434
margin_mv = 416.6244232674531
read0_ns = 4.974484458309362
read_held0_mv = 799.999829090171
read_q0_mv = 50.12467236527154
read_held1_mv = 799.6323710173809
read_q1_mv = 799.9998771258945
halfselect_qb_mv = 80.95336759824399
halfselect_duty_max = 0.9990461654961109
halfselect_held1_mv = 799.6323710950956
snm0_mv = 487.89320405460495
snm1_mv = 216.38451481250706
leak_q1_pa = 0.040935828403247665
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.208339499473823

[nominal.ff]
write0_ns = 0.30474017830137257
write0_margin_mv = 418.2596718229118
write0_held_mv = 799.9998382277787
write1_ns = 0.5950678992894893
write1_margin_mv = 410.3974319192252
write1_held_mv = 799.6834102489789
margin_mv = 410.3974319192252
read0_ns = 2.604133011933129
read_held0_mv = 799.9998382323952
read_q0_mv = 58.33432271611078
read_held1_mv = 799.6834101979972
read_q1_mv = 799.9999264338874
halfselect_qb_mv = 84.18174377530806
halfselect_duty_max = 0.9950972879305482
halfselect_held1_mv = 799.6834102454476
snm0_mv = 501.7202836151715
snm1_mv = 169.0490511596117
leak_q1_pa = 0.1353260358589667
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.4258997924691058

[nominal.sf]
write0_ns = 0.23800306805411786
write0_margin_mv = 418.7004664798816
write0_held_mv = 799.9974742998515
write1_ns = 0.5749385362198325
write1_margin_mv = 423.34061719194847
write1_held_mv = 799.9628318969409
margin_mv = 418.7004664798816
read0_ns = 2.1982422811002493
read_held0_mv = 799.9974743792089
read_q0_mv = 48.88441235790395
read_held1_mv = 799.9628309396692
read_q1_mv = 799.9984078462118
halfselect_qb_mv = 81.475713727487
halfselect_duty_max = 0.9981228467077017
halfselect_held1_mv = 799.9628321236502
snm0_mv = 405.27719419912364
snm1_mv = 190.05181839612754
leak_q1_pa = 0.3096718201149335
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5742578458311988

[nominal.fs]
write0_ns = 0.816576035813517
write0_margin_mv = 411.34294769920257
write0_held_mv = 799.9999891748477
write1_ns = 0.8291238831822483
write1_margin_mv = 397.27426437346304
write1_held_mv = 792.4855458314502
margin_mv = 397.27426437346304
read0_ns = 7.276077125622919
read_held0_mv = 799.9999891749985
read_q0_mv = 43.470229096659736
read_held1_mv = 792.4855532777275
read_q1_mv = 799.9999920630714
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8620049497112632
halfselect_held1_mv = -799.9999891748195
snm0_mv = 454.81642426863715
snm1_mv = 63.156432708131675
leak_q1_pa = 0.03758129332905036
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.16106269631804918

[fault_snm1_mv]
tt = 137.17462166949863
ss = 177.37148450836577
ff = 88.65797695865358
sf = 184.22906269023053
fs = 2.865465054825421e-07
