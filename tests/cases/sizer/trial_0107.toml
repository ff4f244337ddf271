# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 107
batch = 6
seed = 1
tier = 2
area_um2 = 6.388050000000001
width_nm = 5755
height_nm = 1110
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.4121884041958
misses = 0
mean = 467.2598044163997
sigma = 9.040100239514857

[screen.rows."hold_snm1@ss"]
worst = 205.98639820088772
misses = 0
mean = 227.97253851032076
sigma = 8.78671214118608

[screen.rows."read_held0@ss"]
worst = 799.9997086734954
misses = 0
mean = 799.9998258080152
sigma = 4.990862979553688e-05

[screen.rows."read_held1@ss"]
worst = 799.3622188226493
misses = 0
mean = 799.5822788548417
sigma = 0.1033731778843164

[screen.rows."write_t0@ss"]
worst = 0.8537216098851967
misses = 0
mean = 0.6676432563506082
sigma = 0.08514639262027289

[screen.rows."write_t1@ss"]
worst = 0.7928598764899846
misses = 0
mean = 0.7453898791995393
sigma = 0.023202048535798367

[screen.rows."halfselect_held1@ss"]
worst = 799.3622188806172
misses = 0
mean = 799.5822788914888
sigma = 0.10337317805808975

[screen.rows."halfselect_duty@ss"]
worst = 0.9979129396378994
misses = 0
mean = 0.9994137642594675
sigma = 0.0005121640867928259
edge = 0.997877271999089

[screen.rows."write_read_16x2@ss"]
worst = 379.38608155686524
misses = 0
mean = 415.98132268452446
sigma = 7.803412078523327
read0_ns_mean = 7.531605032987582
read0_ns_sigma = 4.721246071152324
edge = 21.695343246444555

[violations]
hold_snm0 = -3.3137036319637114
hold_snm1 = -0.41338852835079065
read_held0 = -7.999974726894355
read_held1 = -7.965792567497283
write_t0 = -0.9815106477164105
write_t1 = -0.9834839654835679
halfselect_held1 = -7.965792567586444
halfselect_duty = -0.4620363814234729
write_read_16x2 = -2.972501109065308

[nominal]

[nominal.tt]
write0_ns = 0.4705520814901618
write0_margin_mv = 419.2922230317851
write0_held_mv = 799.9998203349036
write1_ns = 0.6414800160504797
write1_margin_mv = 426.4215286776293
write1_held_mv = 799.8246989581615
margin_mv = 419.2922230317851
read0_ns = 3.572153440574155
read_held0_mv = 799.9998203398603
read_q0_mv = 50.458871147505
read_held1_mv = 799.824698822492
read_q1_mv = 799.9999696478401
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9989145174622536
halfselect_held1_mv = 799.8246988426257
snm0_mv = 479.1481827413156
snm1_mv = 217.93156487424588
leak_q1_pa = 0.02701680025529729
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 0.8756210863652656

[nominal.ss]
write0_ns = 0.6474696506484197
write0_margin_mv = 417.5884627149926
write0_held_mv = 799.9998164872213
write1_ns = 0.738766581368921
write1_margin_mv = 425.6935093036954
write1_held_mv = 799.6360002126883
margin_mv = 417.5884627149926
read0_ns = 5.501581408143892
read_held0_mv = 799.9998164936466
read_q0_mv = 49.615718132542625
read_held1_mv = 799.6359998240771
read_q1_mv = 799.999953087448
halfselect_qb_mv = 81.13286825007994
halfselect_duty_max = 0.9993183361366391
halfselect_held1_mv = 799.6359998569933
snm0_mv = 466.5053070508147
snm1_mv = 229.82749823548158
leak_q1_pa = 0.017856376099967264
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.7081476609389132

[nominal.ff]
write0_ns = 0.3521854702806628
write0_margin_mv = 419.38569472272377
write0_held_mv = 799.9998099456541
write1_ns = 0.595658919674122
write1_margin_mv = 411.1497558358509
write1_held_mv = 799.7760633541518
margin_mv = 411.1497558358509
read0_ns = 2.528012715890995
read_held0_mv = 799.9998099504463
read_q0_mv = 51.120500559930306
read_held1_mv = 799.776063342304
read_q1_mv = 799.999978198019
halfselect_qb_mv = 83.29766430776186
halfselect_duty_max = 0.9977601990103722
halfselect_held1_mv = 799.7760633572401
snm0_mv = 483.91338829353384
snm1_mv = 193.58066536078903
leak_q1_pa = 0.044270359947362614
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13932670915964895

[nominal.sf]
write0_ns = 0.26505180237081305
write0_margin_mv = 419.4131831653348
write0_held_mv = 799.9974726257269
write1_ns = 0.5755879284981376
write1_margin_mv = 425.67389651873333
write1_held_mv = 799.9626654835195
margin_mv = 419.4131831653348
read0_ns = 2.0590972228558826
read_held0_mv = 799.9974726894355
read_q0_mv = 41.36850908667938
read_held1_mv = 799.9626650208645
read_q1_mv = 799.9992611504001
halfselect_qb_mv = 81.53903682339532
halfselect_duty_max = 0.9984412230551243
halfselect_held1_mv = 799.9626656331909
snm0_mv = 391.37036319637116
snm1_mv = 196.3028159164769
leak_q1_pa = 0.14903139486377448
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27636359542167216

[nominal.fs]
write0_ns = 0.9244676141794805
write0_margin_mv = 412.56603187125836
write0_held_mv = 799.999987188098
write1_ns = 0.8258017258216057
write1_margin_mv = 397.25011090653084
write1_held_mv = 796.579258465032
margin_mv = 397.25011090653084
read0_ns = 8.33715058644404
read_held0_mv = 799.9999871882521
read_q0_mv = 47.95039370785676
read_held1_mv = 796.5792567497283
read_q1_mv = 799.9999978069486
halfselect_qb_mv = 112.61206030150763
halfselect_duty_max = 0.9581036381423473
halfselect_held1_mv = 796.5792567586444
snm0_mv = 435.6070757391021
snm1_mv = 101.33885283507907
leak_q1_pa = 0.0144055774253804
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06173819303756296

[fault_snm1_mv]
tt = 150.3086517481717
ss = 184.5869474371347
ff = 106.77629896592624
sf = 189.05822971863813
fs = 11.39917762108943
