# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 33
batch = 2
seed = 1
tier = 1
area_um2 = 5.7114
width_nm = 5010
height_nm = 1140
deck = 0
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 580
l1 = 225
l2 = 260
l3 = 315
l4 = 265
l5 = 330
w3 = 470
w5 = 710

[violations]
hold_snm0 = -2.3947227030282505
hold_snm1 = -1.0016881445631094
read_held0 = -7.999857387630248
read_held1 = -7.983114828968249
write_t0 = 0.96
write_t1 = -0.9851496905274578
halfselect_held1 = -7.983114829060258
halfselect_duty = -0.8260994096696372
write_read_16x2 = 3.9902020942706207

[nominal]

[nominal.tt]
write0_ns = 0.2472971320815578
write0_margin_mv = 418.3985113158552
write0_held_mv = 799.9991136453522
write1_ns = 0.5963176763990532
write1_margin_mv = 423.3106745209595
write1_held_mv = 799.8358779257543
margin_mv = 418.3985113158552
read0_ns = 13.125832274116547
read_held0_mv = 799.9991137244145
read_q0_mv = 71.16931810772128
read_held1_mv = 799.8358775785285
read_q1_mv = 799.999612109552
halfselect_qb_mv = 80.66021423997212
halfselect_duty_max = 0.9990664515644312
halfselect_held1_mv = 799.8358778132466
snm0_mv = 413.49485791989423
snm1_mv = 229.42141734297
leak_q1_pa = 0.2557642600240601
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 8.2893237987124

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -299.02020942706207
write0_held_mv = 799.9992226209824
write1_ns = 0.5385497945556921
write1_margin_mv = 422.7095202446577
write1_held_mv = 799.593226265161
margin_mv = -299.02020942706207
read0_ns = 42.125000000000014
read_held0_mv = 799.9992217454013
read_q0_mv = 60.93415801127736
read_held1_mv = 799.5932260420254
read_q1_mv = 799.9997863262744
halfselect_qb_mv = 80.6299224343676
halfselect_duty_max = 0.998651685193181
halfselect_held1_mv = 799.5932261800297
snm0_mv = 405.6037490928452
snm1_mv = 232.09610886688117
leak_q1_pa = 0.06454776655695851
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 9.791908965507911

[nominal.ff]
write0_ns = 0.17018113098265353
write0_margin_mv = 414.95749685116596
write0_held_mv = 799.9989454410921
write1_ns = 0.5631689815391923
write1_margin_mv = 409.3006440606604
write1_held_mv = 799.8432091711819
margin_mv = 409.3006440606604
read0_ns = 1.2637857823966385
read_held0_mv = 799.9989455387213
read_q0_mv = 80.59260568668694
read_held1_mv = 799.8432085711353
read_q1_mv = 799.9992359629207
halfselect_qb_mv = 81.50256310846909
halfselect_duty_max = 0.9992392668500543
halfselect_held1_mv = 799.8432090100939
snm0_mv = 423.02841669198773
snm1_mv = 226.05320786433046
leak_q1_pa = 1.0479247677941395
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 3.298023929048161

[nominal.sf]
write0_ns = 0.13519948981158159
write0_margin_mv = 193.11055265860637
write0_held_mv = 799.9857389078171
write1_ns = 0.3789326481103359
write1_margin_mv = 422.0881061779632
write1_held_mv = 799.9516323177179
margin_mv = 193.11055265860637
read0_ns = 30.2100321903243
read_held0_mv = 799.9857387630249
read_q0_mv = 29.888812767728243
read_held1_mv = 799.9516247506638
read_q1_mv = 799.9893671370021
halfselect_qb_mv = 80.68566665343553
halfselect_duty_max = 0.9945099409669638
halfselect_held1_mv = 799.9516323347549
snm0_mv = 299.47227030282505
snm1_mv = 160.16881445631094
leak_q1_pa = 1.6823764379469328
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.119812028017274

[nominal.fs]
write0_ns = 0.4326489608726316
write0_margin_mv = 412.39982748535294
write0_held_mv = 799.9999436773561
write1_ns = 0.7425154736271082
write1_margin_mv = 396.28314272538114
write1_held_mv = 798.3114830623532
margin_mv = 396.28314272538114
read0_ns = 2.9208165485526507
read_held0_mv = 799.999943679935
read_q0_mv = 62.41456885364464
read_held1_mv = 798.3114828968249
read_q1_mv = 799.9999833664217
halfselect_qb_mv = 83.58374256913937
halfselect_duty_max = 0.997250858694315
halfselect_held1_mv = 798.3114829060258
snm0_mv = 454.94658715458314
snm1_mv = 217.43259913187725
leak_q1_pa = 0.04409360869436347
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.18897332361680463

[fault_snm1_mv]
tt = 219.9468631428321
ss = 224.6984431207866
ff = 213.02924247920168
sf = 158.9632619146919
fs = 153.967893007349
