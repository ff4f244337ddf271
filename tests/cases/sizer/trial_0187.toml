# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 187
batch = 11
seed = 1
tier = 2
area_um2 = 5.69775
width_nm = 5325
height_nm = 1070
deck = 2
place = 1
refused = "tier 3 screen: write_t0@ss: 11 of 24 copies miss; write_read_16x2@ss: 11 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 765
l1 = 185
l2 = 260
l3 = 175
l4 = 255
l5 = 195
w3 = 810
w5 = 535

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 414.39628209883125
misses = 0
mean = 434.2038605518693
sigma = 9.448396547482872

[screen.rows."hold_snm1@ss"]
worst = 230.0466968006767
misses = 0
mean = 261.1160431328528
sigma = 11.4616869611655

[screen.rows."read_held0@ss"]
worst = 799.9994473142366
misses = 0
mean = 799.9996720081541
sigma = 0.00010261778698662812

[screen.rows."read_held1@ss"]
worst = 799.5084739232399
misses = 0
mean = 799.6766034051116
sigma = 0.07833812412983111

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 11
mean = 45.2515882713042
sigma = 49.56510728865342

[screen.rows."write_t1@ss"]
worst = 0.7483400747768769
misses = 0
mean = 0.6830562204923621
sigma = 0.034726958314464214

[screen.rows."halfselect_held1@ss"]
worst = 799.5084739317754
misses = 0
mean = 799.6766034106632
sigma = 0.07833812421474945

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -275.5635643617633
misses = 11
mean = 147.86137629599725
sigma = 261.0443469187564

[violations]
hold_snm0 = -3.014880012236874
hold_snm1 = -0.27231680816160975
read_held0 = -7.999943471297761
read_held1 = -7.953441129126985
write_t0 = -0.9828844261615041
write_t1 = -0.9847913330534621
halfselect_held1 = -7.953441129375802
halfselect_duty = -0.26945400698482946
write_read_16x2 = -0.8885514336387217

[nominal]

[nominal.tt]
write0_ns = 0.4174177555478167
write0_margin_mv = 418.44628110447445
write0_held_mv = 799.9996882820262
write1_ns = 0.6250758874793974
write1_margin_mv = 423.5114024893707
write1_held_mv = 799.8588821672317
margin_mv = 418.44628110447445
read0_ns = 3.5111685205249046
read_held0_mv = 799.9996882901241
read_q0_mv = 49.20685293853803
read_held1_mv = 799.8588821621336
read_q1_mv = 799.999994834438
halfselect_qb_mv = 81.32487540542685
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8588821651997
snm0_mv = 430.3568194918411
snm1_mv = 239.28233519073038
leak_q1_pa = 0.022693869353163088
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.7355500267071491

[nominal.ss]
write0_ns = 0.5903640299757118
write0_margin_mv = 188.85514336387217
write0_held_mv = 799.9996591669856
write1_ns = 0.6776615949748077
write1_margin_mv = 422.60494042654994
write1_held_mv = 799.7173220042673
margin_mv = 188.85514336387217
read0_ns = 34.35328984715994
read_held0_mv = 799.9996591765802
read_q0_mv = 48.229182033906085
read_held1_mv = 799.717321983542
read_q1_mv = 799.9999910884363
halfselect_qb_mv = 80.38209166161927
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7173219883047
snm0_mv = 434.7288295430917
snm1_mv = 263.7762781367511
leak_q1_pa = 0.015338208134152431
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.326809210526316

[nominal.ff]
write0_ns = 0.3128386233493181
write0_margin_mv = 418.4262906302422
write0_held_mv = 799.9996970122205
write1_ns = 0.5829384737204037
write1_margin_mv = 410.3440068691979
write1_held_mv = 799.7813135572003
margin_mv = 410.3440068691979
read0_ns = 2.454826773119777
read_held0_mv = 799.9996970187605
read_q0_mv = 49.832241162330284
read_held1_mv = 799.7813135539211
read_q1_mv = 799.9999965023928
halfselect_qb_mv = 83.29575389640365
halfselect_duty_max = 0.9986141044646502
halfselect_held1_mv = 799.7813135560222
snm0_mv = 419.67356841493745
snm1_mv = 201.52922218256634
leak_q1_pa = 0.03684856239583034
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.11596899013198302

[nominal.sf]
write0_ns = 0.23913576969474093
write0_margin_mv = 410.6971264029025
write0_held_mv = 799.9943470331141
write1_ns = 0.5071962598246529
write1_margin_mv = 422.592696903483
write1_held_mv = 799.9708967768852
margin_mv = 410.6971264029025
read0_ns = 17.058894355910937
read_held0_mv = 799.9943471297761
read_q0_mv = 34.71167075924259
read_held1_mv = 799.970896648794
read_q1_mv = 799.999881064778
halfselect_qb_mv = 81.50122692155209
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.9708967281529
snm0_mv = 364.5242322052548
snm1_mv = 248.94183205428317
leak_q1_pa = 0.11812794666055115
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.21905738842034067

[nominal.fs]
write0_ns = 0.8557786919247974
write0_margin_mv = 411.6361344925363
write0_held_mv = 799.9999801739534
write1_ns = 0.7604333473268952
write1_margin_mv = 397.6250893637615
write1_held_mv = 795.3441129112382
margin_mv = 397.6250893637615
read0_ns = 7.973981433154691
read_held0_mv = 799.9999801742598
read_q0_mv = 46.860197639577
read_held1_mv = 795.3441129126985
read_q1_mv = 799.9999995523465
halfselect_qb_mv = 170.99451013513527
halfselect_duty_max = 0.938845400698483
halfselect_held1_mv = 795.3441129375802
snm0_mv = 361.4880012236874
snm1_mv = 87.23168081616097
leak_q1_pa = 0.017979541466761617
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07705518279649834

[fault_snm1_mv]
tt = 155.3735570423968
ss = 200.5992412708354
ff = 103.41866736373885
sf = 236.7354227282099
fs = 6.09150105774134e-07
