# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 40
batch = 2
seed = 1
tier = 1
area_um2 = 6.5688
width_nm = 5520
height_nm = 1190
deck = 2
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 235
l2 = 345
l3 = 285
l4 = 190
l5 = 235
w3 = 685
w5 = 1025

[violations]
hold_snm0 = -2.7316557576436846
hold_snm1 = -0.9601175033652336
read_held0 = -7.999918749465265
read_held1 = -7.978229727476893
write_t0 = 0.96
write_t1 = -0.9828038606274216
halfselect_held1 = -7.978229727521207
halfselect_duty = -0.7919263624995942
write_read_16x2 = 2.0252867660484934

[nominal]

[nominal.tt]
write0_ns = 0.48064972852401056
write0_margin_mv = 421.1726334432142
write0_held_mv = 799.9995434692249
write1_ns = 0.645031895047083
write1_margin_mv = 425.2764674794071
write1_held_mv = 799.8281809092394
margin_mv = 421.1726334432142
read0_ns = 3.7612829940170656
read_held0_mv = 799.999543487067
read_q0_mv = 51.584292825414906
read_held1_mv = 799.828180777566
read_q1_mv = 799.9999312104478
halfselect_qb_mv = 91.84219311761692
halfselect_duty_max = 0.9991882098838687
halfselect_held1_mv = 799.828180833092
snm0_mv = 445.27757100723676
snm1_mv = 239.71508887278753
leak_q1_pa = 0.054898172936485905
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.7792506716357972

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -102.52867660484932
write0_held_mv = 799.9996437691402
write1_ns = 0.6878916162316386
write1_margin_mv = 424.47170784446087
write1_held_mv = 799.5146658283352
margin_mv = -102.52867660484932
read0_ns = 42.125000000000014
read_held0_mv = 799.9996437811056
read_q0_mv = 48.12836923221855
read_held1_mv = 799.5146656799949
read_q1_mv = 799.9999036796219
halfselect_qb_mv = 89.65992552645102
halfselect_duty_max = 0.9980047876015306
halfselect_held1_mv = 799.5146657547073
snm0_mv = 438.91347287886487
snm1_mv = 235.05394673615464
leak_q1_pa = 0.03266791926832054
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.954507491271183

[nominal.ff]
write0_ns = 0.3551954669229236
write0_margin_mv = 421.2956457673069
write0_held_mv = 799.9993571621454
write1_ns = 0.594362620442368
write1_margin_mv = 411.1164916991704
write1_held_mv = 799.8404284516733
margin_mv = 411.1164916991704
read0_ns = 2.619194826559294
read_held0_mv = 799.9993571839353
read_q0_mv = 54.77960146157186
read_held1_mv = 799.8404284092665
read_q1_mv = 799.9999448886928
halfselect_qb_mv = 95.61137437227123
halfselect_duty_max = 0.9992722272872925
halfselect_held1_mv = 799.8404284547433
snm0_mv = 451.9478415814947
snm1_mv = 238.9926019604201
leak_q1_pa = 0.09861713508247798
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.3103672804890554

[nominal.sf]
write0_ns = 0.2986878891522746
write0_margin_mv = 423.2471809905822
write0_held_mv = 799.9918745904978
write1_ns = 0.5308549212631135
write1_margin_mv = 424.26880175112956
write1_held_mv = 799.9649194320214
margin_mv = 423.2471809905822
read0_ns = 15.849745653137234
read_held0_mv = 799.9918749465265
read_q0_mv = 45.53922128940408
read_held1_mv = 799.9649188725336
read_q1_mv = 799.9986232097441
halfselect_qb_mv = 91.98914303057066
halfselect_duty_max = 0.9972880100831389
halfselect_held1_mv = 799.9649201889106
snm0_mv = 333.16557576436844
snm1_mv = 193.9110787302282
leak_q1_pa = 0.26600015554094314
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.49327276939507203

[nominal.fs]
write0_ns = 0.868327935869285
write0_margin_mv = 414.2402841529155
write0_held_mv = 799.999973434122
write1_ns = 0.8598069686289165
write1_margin_mv = 397.63311119505806
write1_held_mv = 797.8229756839728
margin_mv = 397.63311119505806
read0_ns = 7.379859348767141
read_held0_mv = 799.9999734348519
read_q0_mv = 47.35258607300297
read_held1_mv = 797.8229727476893
read_q1_mv = 799.9999955082981
halfselect_qb_mv = 98.41056391936725
halfselect_duty_max = 0.9910926362499595
halfselect_held1_mv = 797.8229727521207
snm0_mv = 441.614711596965
snm1_mv = 156.01175033652336
leak_q1_pa = 0.01644976308559831
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07049898930198752

[fault_snm1_mv]
tt = 167.66796308852594
ss = 187.72201686428895
ff = 138.05195363710743
sf = 188.36585914667947
fs = 23.339662809179064
