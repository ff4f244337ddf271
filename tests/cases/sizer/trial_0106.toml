# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 106
batch = 6
seed = 1
tier = 2
area_um2 = 6.56205
width_nm = 5335
height_nm = 1230
deck = 2
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 290
l2 = 325
l3 = 215
l4 = 335
l5 = 180
w3 = 445
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 450.7074626982042
misses = 0
mean = 471.37918914250406
sigma = 10.122220631865549

[screen.rows."hold_snm1@ss"]
worst = 218.1021987958034
misses = 0
mean = 230.193904975249
sigma = 7.248922849507371

[screen.rows."read_held0@ss"]
worst = 799.9994984566283
misses = 0
mean = 799.9996785297116
sigma = 7.566791835272147e-05

[screen.rows."read_held1@ss"]
worst = 799.7223143862234
misses = 0
mean = 799.8128781339728
sigma = 0.037106299630323664

[screen.rows."write_t0@ss"]
worst = 0.3462622690172097
misses = 0
mean = 0.3031243536564081
sigma = 0.023349066971199508

[screen.rows."write_t1@ss"]
worst = 0.7056711524226671
misses = 0
mean = 0.6729133467219087
sigma = 0.012131381863361242

[screen.rows."halfselect_held1@ss"]
worst = 799.7223144701841
misses = 0
mean = 799.8128782339376
sigma = 0.03710630041443193

[screen.rows."halfselect_duty@ss"]
worst = 0.99972178414464
misses = 0
mean = 0.9999253960947195
sigma = 9.242912984100318e-05
edge = 0.9996481087051965

[screen.rows."write_read_16x2@ss"]
worst = 418.19245197435396
misses = 0
mean = 418.4633182084011
sigma = 0.1258553771059188
read0_ns_mean = 2.352704149867049
read0_ns_sigma = 0.9088892616091142
edge = 5.079371934694391

[violations]
hold_snm0 = -3.3378440387196626
hold_snm1 = -0.2760764731217904
read_held0 = -7.999964066985281
read_held1 = -7.962167775780611
write_t0 = -0.9928085388598765
write_t1 = -0.9859904165401866
halfselect_held1 = -7.962167777543223
halfselect_duty = -0.23498229397833303
write_read_16x2 = -2.977684901704559

[nominal]

[nominal.tt]
write0_ns = 0.20052034419617648
write0_margin_mv = 419.0232899956818
write0_held_mv = 799.9997372587595
write1_ns = 0.6090967117852415
write1_margin_mv = 422.123352107603
write1_held_mv = 799.8948626645088
margin_mv = 419.0232899956818
read0_ns = 1.6208101775325758
read_held0_mv = 799.9997372731642
read_q0_mv = 72.83097180165967
read_held1_mv = 799.8948623753379
read_q1_mv = 799.9997983283155
halfselect_qb_mv = 78.04762321522348
halfselect_duty_max = 0.9990731375291944
halfselect_held1_mv = 799.8948624846905
snm0_mv = 489.4750774900854
snm1_mv = 214.02061094673462
leak_q1_pa = 0.32988846722216497
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 10.691765690935476

[nominal.ss]
write0_ns = 0.29983720658705515
write0_margin_mv = 418.4779302132891
write0_held_mv = 799.9996988014952
write1_ns = 0.6726251615288703
write1_margin_mv = 421.2719116018927
write1_held_mv = 799.8149276100614
margin_mv = 418.4779302132891
read0_ns = 1.9729661180190448
read_held0_mv = 799.9996988124107
read_q0_mv = 54.731016030410196
read_held1_mv = 799.8149273122531
read_q1_mv = 799.999828174849
halfselect_qb_mv = 77.47726274854173
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8149274069276
snm0_mv = 473.0635416228877
snm1_mv = 230.12214302399616
leak_q1_pa = 0.11284719685041285
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 17.114719721574353

[nominal.ff]
write0_ns = 0.13082377288820624
write0_margin_mv = 417.8907794735224
write0_held_mv = 799.999739479545
write1_ns = 0.5519494145482611
write1_margin_mv = 410.10890551016746
write1_held_mv = 799.786283568828
margin_mv = 410.10890551016746
read0_ns = 1.255582848030059
read_held0_mv = 799.999739494313
read_q0_mv = 82.94316656807285
read_held1_mv = 799.7862832654336
read_q1_mv = 799.9997519032199
halfselect_qb_mv = 79.36113951374693
halfselect_duty_max = 0.9969984367489815
halfselect_held1_mv = 799.7862833931816
snm0_mv = 494.88470799812114
snm1_mv = 184.90921452803482
leak_q1_pa = 0.9657875305726823
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.0395054059218696

[nominal.sf]
write0_ns = 0.11637799209763244
write0_margin_mv = 418.08079181126107
write0_held_mv = 799.996406660811
write1_ns = 0.5392052796556186
write1_margin_mv = 420.8083604564629
write1_held_mv = 799.9736497443204
margin_mv = 418.08079181126107
read0_ns = 1.0093174076155549
read_held0_mv = 799.9964066985281
read_q0_mv = 28.37638384616489
read_held1_mv = 799.973644196202
read_q1_mv = 799.9955567371044
halfselect_qb_mv = 78.07788359386862
halfselect_duty_max = 0.9978879205882549
halfselect_held1_mv = 799.9736468808816
snm0_mv = 393.7844038719663
snm1_mv = 182.817330948022
leak_q1_pa = 1.5114845204884533
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.802894630948176

[nominal.fs]
write0_ns = 0.35957305700617503
write0_margin_mv = 415.80468020492225
write0_held_mv = 799.9999786258301
write1_ns = 0.7004791729906685
write1_margin_mv = 397.7684901704559
write1_held_mv = 796.2167775903064
margin_mv = 397.7684901704559
read0_ns = 2.428665814678297
read_held0_mv = 799.9999786264143
read_q0_mv = 65.52621687545374
read_held1_mv = 796.2167775780612
read_q1_mv = 799.999987499584
halfselect_qb_mv = 136.28395061728403
halfselect_duty_max = 0.9353982293978333
halfselect_held1_mv = 796.2167777543223
snm0_mv = 437.00119369454734
snm1_mv = 87.60764731217904
leak_q1_pa = 0.09646558725429077
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.4134239726409308

[fault_snm1_mv]
tt = 151.17240569525325
ss = 189.39801482355023
ff = 105.41568585516812
sf = 177.88893769971267
fs = 4.90417832291619
