# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 39
batch = 2
seed = 1
tier = 1
area_um2 = 5.7994
width_nm = 5420
height_nm = 1070
deck = 1
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 255
l2 = 155
l3 = 285
l4 = 235
l5 = 260
w3 = 530
w5 = 740

[violations]
hold_snm0 = -2.6368680715976165
hold_snm1 = -1.061607319671742
read_held0 = -7.9999016364052125
read_held1 = -7.9827325173844415
write_t0 = 0.96
write_t1 = -0.9848981977191599
halfselect_held1 = -7.982732517522082
halfselect_duty = -0.8329313592463727
write_read_16x2 = 3.272031805057629

[nominal]

[nominal.tt]
write0_ns = 0.24106048523155188
write0_margin_mv = 414.48259155260945
write0_held_mv = 799.9993916229389
write1_ns = 0.6178222720063218
write1_margin_mv = 423.8774381930024
write1_held_mv = 799.8589065277159
margin_mv = 414.48259155260945
read0_ns = 1.8656464186157393
read_held0_mv = 799.9993916614603
read_q0_mv = 66.5703080050335
read_held1_mv = 799.8589062231928
read_q1_mv = 799.9996236429678
halfselect_qb_mv = 83.25322362488735
halfselect_duty_max = 0.9995995191857219
halfselect_held1_mv = 799.8589064677118
snm0_mv = 441.59349403007786
snm1_mv = 225.51211581524592
leak_q1_pa = 0.28035299776130174
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 9.08624518595564

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -227.20318050576293
write0_held_mv = 799.9994939142307
write1_ns = 0.6087734743737627
write1_margin_mv = 423.2098206180227
write1_held_mv = 799.6180589881566
margin_mv = -227.20318050576293
read0_ns = 42.125000000000014
read_held0_mv = 799.9994937908
read_q0_mv = 43.66049463981708
read_held1_mv = 799.618058600081
read_q1_mv = 799.999727186916
halfselect_qb_mv = 82.27011494252879
halfselect_duty_max = 0.9995966926217079
halfselect_held1_mv = 799.6180587811646
snm0_mv = 429.36208292288904
snm1_mv = 224.87733234908703
leak_q1_pa = 0.0935096184512263
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 14.185427631578948

[nominal.ff]
write0_ns = 0.1403798324554284
write0_margin_mv = 413.14117411151943
write0_held_mv = 799.9992249001991
write1_ns = 0.5537191611948913
write1_margin_mv = 409.66160589323607
write1_held_mv = 799.8541804771866
margin_mv = 409.66160589323607
read0_ns = 1.07395799262504
read_held0_mv = 799.9992249788639
read_q0_mv = 94.6999456416146
read_held1_mv = 799.8541800188766
read_q1_mv = 799.9994483099463
halfselect_qb_mv = 84.95138229710496
halfselect_duty_max = 0.9992872579023242
halfselect_held1_mv = 799.8541803726715
snm0_mv = 454.4561830904113
snm1_mv = 223.6766392896984
leak_q1_pa = 0.8424634687781429
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 2.6513952801172156

[nominal.sf]
write0_ns = 0.11605877201717085
write0_margin_mv = 412.6357702002597
write0_held_mv = 799.9901634857557
write1_ns = 0.4074664330290858
write1_margin_mv = 422.9068694607766
write1_held_mv = 799.9608314130002
margin_mv = 412.6357702002597
read0_ns = 13.812117973597594
read_held0_mv = 799.9901636405212
read_q0_mv = 27.93371119281339
read_held1_mv = 799.9608255567437
read_q1_mv = 799.9923981376382
halfselect_qb_mv = 83.4753117723157
halfselect_duty_max = 0.9951931359246373
halfselect_held1_mv = 799.9608312715364
snm0_mv = 323.68680715976166
snm1_mv = 166.1607319671742
leak_q1_pa = 1.4046242467757875
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.6047461918115804

[nominal.fs]
write0_ns = 0.5322221615404832
write0_margin_mv = 410.33944485335377
write0_held_mv = 799.9999614349005
write1_ns = 0.7550901140420052
write1_margin_mv = 396.5190067968636
write1_held_mv = 798.2732521510051
margin_mv = 396.5190067968636
read0_ns = 3.152340384050703
read_held0_mv = 799.9999614356105
read_q0_mv = 46.96770216764884
read_held1_mv = 798.2732517384442
read_q1_mv = 799.9999790767832
halfselect_qb_mv = 86.6721668305014
halfselect_duty_max = 0.9972299160435796
halfselect_held1_mv = 798.2732517522081
snm0_mv = 464.11228702714544
snm1_mv = 175.1203661315951
leak_q1_pa = 0.06212153187690195
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.2662351541735591

[fault_snm1_mv]
tt = 190.09653076698987
ss = 202.6292885952504
ff = 168.16420979781793
sf = 163.1751987115313
fs = 70.44414465617675
