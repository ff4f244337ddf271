# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 37
batch = 2
seed = 1
tier = 1
area_um2 = 6.3838
width_nm = 5410
height_nm = 1180
deck = 1
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 580
l1 = 345
l2 = 270
l3 = 300
l4 = 200
l5 = 275
w3 = 1090
w5 = 710

[violations]
hold_snm0 = -2.5214359791868355
hold_snm1 = -1.1648665725457676
read_held0 = -7.999868921676838
read_held1 = -7.980194995020555
write_t0 = 0.96
write_t1 = -0.9820390519146659
halfselect_held1 = -7.98019499509981
halfselect_duty = -0.8304219571352001
write_read_16x2 = 4.34900234349846

[nominal]

[nominal.tt]
write0_ns = 0.44676665275714633
write0_margin_mv = 418.7831192099823
write0_held_mv = 799.9993015540671
write1_ns = 0.6617562085811102
write1_margin_mv = 426.38497160093567
write1_held_mv = 799.8262088149445
margin_mv = 418.7831192099823
read0_ns = 9.529898305998216
read_held0_mv = 799.9993015971507
read_q0_mv = 65.02377694145902
read_held1_mv = 799.8262087703868
read_q1_mv = 799.9998670489333
halfselect_qb_mv = 89.12965044396995
halfselect_duty_max = 0.9990083901211619
halfselect_held1_mv = 799.826208876138
snm0_mv = 433.7454095324032
snm1_mv = 233.2946271160033
leak_q1_pa = 0.0950125395027257
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 3.079357940010682

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -334.9002343498461
write0_held_mv = 799.9995023183262
write1_ns = 0.5993205630344818
write1_margin_mv = 425.78763872104264
write1_held_mv = 799.4762710591334
margin_mv = -334.9002343498461
read0_ns = 42.125000000000014
read_held0_mv = 799.999501964223
read_q0_mv = 60.04335932376926
read_held1_mv = 799.4762714006168
read_q1_mv = 799.9998446341074
halfselect_qb_mv = 87.57144270730267
halfselect_duty_max = 0.9979460844770074
halfselect_held1_mv = 799.4762715276873
snm0_mv = 428.2363296925998
snm1_mv = 227.82356903473715
leak_q1_pa = 0.046525049005093355
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 7.057859144849937

[nominal.ff]
write0_ns = 0.32697062867141646
write0_margin_mv = 418.68002241853475
write0_held_mv = 799.9989889450256
write1_ns = 0.602326311727623
write1_margin_mv = 410.8224460081462
write1_held_mv = 799.8478868545458
margin_mv = 410.8224460081462
read0_ns = 2.745405246963273
read_held0_mv = 799.9989890048696
read_q0_mv = 70.00173316400871
read_held1_mv = 799.8478867844079
read_q1_mv = 799.9998740937177
halfselect_qb_mv = 92.33506959053508
halfselect_duty_max = 0.9992586206644773
halfselect_held1_mv = 799.8478868855959
snm0_mv = 440.70692896578174
snm1_mv = 236.77333608977534
leak_q1_pa = 0.19980479944170515
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.6288243013704052

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -99.28448925508704
write0_held_mv = 799.9868966742084
write1_ns = 0.44731429183447347
write1_margin_mv = 425.4392592791575
write1_held_mv = 799.9636253400519
margin_mv = -99.28448925508704
read0_ns = 42.125000000000014
read_held0_mv = 799.9868921676838
read_q0_mv = 67.93584760989317
read_held1_mv = 799.9636246482869
read_q1_mv = 799.9978095947288
halfselect_qb_mv = 89.30518223788782
halfselect_duty_max = 0.9965562867000699
halfselect_held1_mv = 799.9636267451123
snm0_mv = 312.14359791868355
snm1_mv = 184.07870602895437
leak_q1_pa = 0.39831300581641244
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.7386347540495899

[nominal.fs]
write0_ns = 0.8749202979232589
write0_margin_mv = 411.38147610090795
write0_held_mv = 799.9999618557696
write1_ns = 0.8980474042667055
write1_margin_mv = 396.7672606881105
write1_held_mv = 798.0194982560512
margin_mv = 396.7672606881105
read0_ns = 7.593639800569207
read_held0_mv = 799.999961856971
read_q0_mv = 50.20586061404281
read_held1_mv = 798.0194995020555
read_q1_mv = 799.9999904483946
halfselect_qb_mv = 93.7062022339801
halfselect_duty_max = 0.99494219571352
halfselect_held1_mv = 798.019499509981
snm0_mv = 468.7023932792312
snm1_mv = 176.48665725457676
leak_q1_pa = 0.027079900821735947
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1160567254614055

[fault_snm1_mv]
tt = 207.10855669722335
ss = 213.23495630036535
ff = 192.31089741596685
sf = 182.3989131623258
fs = 85.42520326507373
