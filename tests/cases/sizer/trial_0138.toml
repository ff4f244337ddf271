# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 138
batch = 8
seed = 1
tier = 2
area_um2 = 6.4664
width_nm = 5480
height_nm = 1180
deck = 2
place = 2
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 345
l2 = 270
l3 = 215
l4 = 285
l5 = 195
w3 = 810
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 433.4421157423203
misses = 0
mean = 456.1598109813766
sigma = 9.7776937220544

[screen.rows."hold_snm1@ss"]
worst = 223.26360741070093
misses = 0
mean = 243.96273777947826
sigma = 7.3713284299834845

[screen.rows."read_held0@ss"]
worst = 799.9995044400573
misses = 0
mean = 799.9996951154332
sigma = 8.890381367180273e-05

[screen.rows."read_held1@ss"]
worst = 799.5875363251736
misses = 0
mean = 799.7239123643765
sigma = 0.06452044615918733

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.84747725120436
sigma = 37.073142992277134

[screen.rows."write_t1@ss"]
worst = 0.7862505803558264
misses = 0
mean = 0.7254295487404493
sigma = 0.033892856373045996

[screen.rows."halfselect_held1@ss"]
worst = 799.587536370141
misses = 0
mean = 799.723912396968
sigma = 0.06452044533237083

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -205.2100504505795
misses = 4
mean = 307.5815517713696
sigma = 201.17384890860538

[violations]
hold_snm0 = -3.162427613088194
hold_snm1 = -0.4661205073354526
read_held0 = -7.999959046595603
read_held1 = -7.971268884353365
write_t0 = -0.9833248197761282
write_t1 = -0.9836151929142889
halfselect_held1 = -7.971268884428165
halfselect_duty = -0.5238571362048383
write_read_16x2 = -2.9807672131896124

[nominal]

[nominal.tt]
write0_ns = 0.4255093126163434
write0_margin_mv = 418.7743136098291
write0_held_mv = 799.9997212008072
write1_ns = 0.6478267026875528
write1_margin_mv = 424.11297575308316
write1_held_mv = 799.8797512427309
margin_mv = 418.7743136098291
read0_ns = 3.8342388372592353
read_held0_mv = 799.9997212101242
read_q0_mv = 55.2931489193981
read_held1_mv = 799.8797512000925
read_q1_mv = 799.9999600249682
halfselect_qb_mv = 79.69178526330165
halfselect_duty_max = 0.9998959740623832
halfselect_held1_mv = 799.8797512219785
snm0_mv = 467.18733082117274
snm1_mv = 234.65794203394503
leak_q1_pa = 0.0820734539358492
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.660001967784556

[nominal.ss]
write0_ns = 0.6023442662909648
write0_margin_mv = 417.1312873068237
write0_held_mv = 799.9996815892595
write1_ns = 0.7391132369602218
write1_margin_mv = 423.1904454931765
write1_held_mv = 799.7572504826414
margin_mv = 417.1312873068237
read0_ns = 14.324493074653077
read_held0_mv = 799.9996816001636
read_q0_mv = 50.65859278123816
read_held1_mv = 799.757250352623
read_q1_mv = 799.9999441829243
halfselect_qb_mv = 79.15864105123094
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7572503824147
snm0_mv = 455.5109920133485
snm1_mv = 245.27843840101934
leak_q1_pa = 0.04372262100982294
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.6309852670349905

[nominal.ff]
write0_ns = 0.31895426929201776
write0_margin_mv = 418.9234597292889
write0_held_mv = 799.9997288840447
write1_ns = 0.5976636315556334
write1_margin_mv = 411.0204229930404
write1_held_mv = 799.8113306751408
margin_mv = 411.0204229930404
read0_ns = 2.8099814447475353
read_held0_mv = 799.999728892852
read_q0_mv = 59.740975946493386
read_held1_mv = 799.8113306500313
read_q1_mv = 799.9999681064335
halfselect_qb_mv = 80.9121740343049
halfselect_duty_max = 0.998528647236526
halfselect_held1_mv = 799.811330666661
snm0_mv = 464.0038901863879
snm1_mv = 205.4867047519879
leak_q1_pa = 0.15895011001854087
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.5002467016029803

[nominal.sf]
write0_ns = 0.24792680696748448
write0_margin_mv = 420.30421896325385
write0_held_mv = 799.9959044845036
write1_ns = 0.5736270666502463
write1_margin_mv = 423.06698511303307
write1_held_mv = 799.973141824948
margin_mv = 420.30421896325385
read0_ns = 6.198060430153532
read_held0_mv = 799.9959046595603
read_q0_mv = 54.895902797725356
read_held1_mv = 799.973141378008
read_q1_mv = 799.9994379314884
halfselect_qb_mv = 79.81993446790993
halfselect_duty_max = 0.9994660662487149
halfselect_held1_mv = 799.9731417282156
snm0_mv = 376.2427613088194
snm1_mv = 219.76324413765656
leak_q1_pa = 0.2929646542720876
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5432759467895087

[nominal.fs]
write0_ns = 0.8337590111935889
write0_margin_mv = 411.99064475398274
write0_held_mv = 799.9999801485643
write1_ns = 0.8192403542855544
write1_margin_mv = 398.07672131896123
write1_held_mv = 797.1268884451234
margin_mv = 398.07672131896123
read0_ns = 7.3877000120110665
read_held0_mv = 799.999980148832
read_q0_mv = 43.180437623903224
read_held1_mv = 797.1268884353365
read_q1_mv = 799.9999965383466
halfselect_qb_mv = 102.5421297492893
halfselect_duty_max = 0.9642857136204839
halfselect_held1_mv = 797.1268884428165
snm0_mv = 420.78657544251996
snm1_mv = 106.61205073354526
leak_q1_pa = 0.03340426893427839
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1431611620169879

[fault_snm1_mv]
tt = 166.33706938750234
ss = 202.74755906675085
ff = 119.1846401233652
sf = 212.4839906754425
fs = 19.893193508771585
