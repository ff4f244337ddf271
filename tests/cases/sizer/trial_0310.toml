# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 310
batch = 19
seed = 1
tier = 2
area_um2 = 5.304000000000001
width_nm = 5100
height_nm = 1040
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 275
l3 = 200
l4 = 215
l5 = 200
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 432.81913211876764
misses = 0
mean = 452.43945862020814
sigma = 11.68590217550543

[screen.rows."hold_snm1@ss"]
worst = 205.54337765118967
misses = 0
mean = 236.24760931165133
sigma = 11.340037536578443

[screen.rows."read_held0@ss"]
worst = 799.9997882931276
misses = 0
mean = 799.9998868448091
sigma = 3.749898895550213e-05

[screen.rows."read_held1@ss"]
worst = 798.6441212669196
misses = 0
mean = 799.1856147069968
sigma = 0.24961133512258282

[screen.rows."write_t0@ss"]
worst = 0.8376615056673185
misses = 0
mean = 0.6344176823957072
sigma = 0.09115509853896603

[screen.rows."write_t1@ss"]
worst = 0.8406372265698963
misses = 0
mean = 0.7635121255406231
sigma = 0.035836104616384805

[screen.rows."halfselect_held1@ss"]
worst = 798.6441213016307
misses = 0
mean = 799.1856147270366
sigma = 0.24961133499784552

[screen.rows."halfselect_duty@ss"]
worst = 0.9930232549086213
misses = 0
mean = 0.9973139387633031
sigma = 0.001359132646210512
edge = 0.9932365408246716

[screen.rows."write_read_16x2@ss"]
worst = 416.295063321402
misses = 0
mean = 417.26399687021245
sigma = 0.4633030657217413
read0_ns_mean = 6.704379546766016
read0_ns_sigma = 2.3903494312236164
edge = 13.875427840436865

[violations]
hold_snm0 = -3.159649056781433
hold_snm1 = -0.38514698103777323
read_held0 = -7.999973088672822
read_held1 = -7.955945851249279
write_t0 = -0.9832849831340574
write_t1 = -0.9834832612056738
halfselect_held1 = -7.9559458514059544
halfselect_duty = -0.4017148604094978
write_read_16x2 = -2.954294929941274

[nominal]

[nominal.tt]
write0_ns = 0.41478857897401333
write0_margin_mv = 418.8598005463445
write0_held_mv = 799.9998384696162
write1_ns = 0.6349795391722921
write1_margin_mv = 426.5033265725426
write1_held_mv = 799.7610650879848
margin_mv = 418.8598005463445
read0_ns = 3.3318117703422985
read_held0_mv = 799.9998384768338
read_q0_mv = 62.13209871479253
read_held1_mv = 799.7610650674538
read_q1_mv = 799.9999658091766
halfselect_qb_mv = 86.55977217458089
halfselect_duty_max = 0.9987770784646273
halfselect_held1_mv = 799.7610650892426
snm0_mv = 451.82915737471797
snm1_mv = 226.7629081322103
leak_q1_pa = 0.06366413472791432
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 2.0632541339011516

[nominal.ss]
write0_ns = 0.6098822031241671
write0_margin_mv = 417.2713190840757
write0_held_mv = 799.9998798777729
write1_ns = 0.7476575997010286
write1_margin_mv = 426.11823945056784
write1_held_mv = 799.3191274549495
margin_mv = 417.2713190840757
read0_ns = 5.673985427102309
read_held0_mv = 799.9998798843509
read_q0_mv = 58.94143541340902
read_held1_mv = 799.3191273245595
read_q1_mv = 799.9999775172663
halfselect_qb_mv = 86.46838670201925
halfselect_duty_max = 0.9982476634904742
halfselect_held1_mv = 799.3191273363315
snm0_mv = 452.5930930187521
snm1_mv = 240.011214171695
leak_q1_pa = 0.015305465228543369
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.3212694236619256

[nominal.ff]
write0_ns = 0.2885889119184277
write0_margin_mv = 418.4338569038303
write0_held_mv = 799.9997671007233
write1_ns = 0.5805318245559903
write1_margin_mv = 409.57381712518423
write1_held_mv = 799.7826966613089
margin_mv = 409.57381712518423
read0_ns = 2.17394653713356
read_held0_mv = 799.9997671103296
read_q0_mv = 65.48391031169415
read_held1_mv = 799.7826966185763
read_q1_mv = 799.9999173079168
halfselect_qb_mv = 88.95948612955591
halfselect_duty_max = 0.9983344972133636
halfselect_held1_mv = 799.7826966665558
snm0_mv = 447.9489820458727
snm1_mv = 205.45367351429516
leak_q1_pa = 0.4148599866415914
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 1.305644964538765

[nominal.sf]
write0_ns = 0.23818847658757747
write0_margin_mv = 418.5044595251451
write0_held_mv = 799.9973087798725
write1_ns = 0.5617374633435475
write1_margin_mv = 425.7968396159428
write1_held_mv = 799.955204695968
margin_mv = 418.5044595251451
read0_ns = 1.6379583554300439
read_held0_mv = 799.9973088672822
read_q0_mv = 45.97301056909268
read_held1_mv = 799.955204073583
read_q1_mv = 799.9986880792718
halfselect_qb_mv = 86.18335690408851
halfselect_duty_max = 0.9985405150800943
halfselect_held1_mv = 799.9552050058537
snm0_mv = 384.47540832125765
snm1_mv = 208.44630487688437
leak_q1_pa = 0.523564264859333
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.9708967885799555

[nominal.fs]
write0_ns = 0.8357508432971272
write0_margin_mv = 410.6903610400179
write0_held_mv = 799.999989612514
write1_ns = 0.8258369397163108
write1_margin_mv = 395.42949299412743
write1_held_mv = 795.5945852264146
margin_mv = 395.42949299412743
read0_ns = 8.956897816468683
read_held0_mv = 799.9999896127421
read_q0_mv = 61.97872094426954
read_held1_mv = 795.5945851249279
read_q1_mv = 799.9999985679077
halfselect_qb_mv = 137.22255067567576
halfselect_duty_max = 0.9520714860409498
halfselect_held1_mv = 795.5945851405954
snm0_mv = 375.9649056781433
snm1_mv = 98.51469810377732
leak_q1_pa = 0.0166568148163293
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07138661928375475

[fault_snm1_mv]
tt = 173.73427291571772
ss = 191.01911012354535
ff = 155.14537907891238
sf = 204.4192363531805
fs = 25.813938534823166
