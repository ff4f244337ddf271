# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 45
batch = 2
seed = 1
tier = 2
area_um2 = 6.2658000000000005
width_nm = 5310
height_nm = 1180
deck = 3
place = 1

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 345
l2 = 270
l3 = 215
l4 = 285
l5 = 180
w3 = 640
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 449.92223143305466
misses = 0
mean = 470.44769004199895
sigma = 8.545556957633451

[screen.rows."hold_snm1@ss"]
worst = 210.32738105116937
misses = 0
mean = 234.39416363262674
sigma = 8.491307358712774

[screen.rows."read_held0@ss"]
worst = 799.9996243809097
misses = 0
mean = 799.9997690973609
sigma = 6.679225799629502e-05

[screen.rows."read_held1@ss"]
worst = 799.575513589252
misses = 0
mean = 799.7196169711784
sigma = 0.06592858787553962

[screen.rows."write_t0@ss"]
worst = 0.7336125702293064
misses = 0
mean = 0.5940659709207445
sigma = 0.06398645354228374

[screen.rows."write_t1@ss"]
worst = 0.7671185863382277
misses = 0
mean = 0.7359158447207967
sigma = 0.02190516584446798

[screen.rows."halfselect_held1@ss"]
worst = 799.5755136456415
misses = 0
mean = 799.7196170111371
sigma = 0.06592858687596866

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 218.0059306152662
misses = 0
mean = 408.22860385261663
sigma = 40.52995550588056
read0_ns_mean = 8.120853405629148
read0_ns_sigma = 6.631824828130272
edge = 28.016327890019966

[violations]
hold_snm0 = -3.3602865649443094
hold_snm1 = -0.18545325173703986
read_held0 = -7.999968098332456
read_held1 = -7.950010199575515
write_t0 = -0.9841616385819877
write_t1 = -0.9838851066924497
halfselect_held1 = -7.950010226734004
halfselect_duty = -0.032539066806435146
write_read_16x2 = -2.982011610817895

[nominal]

[nominal.tt]
write0_ns = 0.41263841707368343
write0_margin_mv = 418.3656071140918
write0_held_mv = 799.9997853529134
write1_ns = 0.6425875701720258
write1_margin_mv = 423.05760561478087
write1_held_mv = 799.8650085325073
margin_mv = 418.3656071140918
read0_ns = 3.7858953122595693
read_held0_mv = 799.9997853599461
read_q0_mv = 55.25726612551879
read_held1_mv = 799.8650084919547
read_q1_mv = 799.9999517350287
halfselect_qb_mv = 79.86203787195679
halfselect_duty_max = 0.9993734331801534
halfselect_held1_mv = 799.865008517946
snm0_mv = 474.79528793078606
snm1_mv = 217.46843250765136
leak_q1_pa = 0.08232672356334181
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.668360462174243

[nominal.ss]
write0_ns = 0.5826811595592076
write0_margin_mv = 416.7039694795687
write0_held_mv = 799.9997585675488
write1_ns = 0.7329998934884117
write1_margin_mv = 422.09390953824646
write1_held_mv = 799.7537408066257
margin_mv = 416.7039694795687
read0_ns = 5.210191196014975
read_held0_mv = 799.9997585752402
read_q0_mv = 50.53708878019437
read_held1_mv = 799.7537406754234
read_q1_mv = 799.9999289772201
halfselect_qb_mv = 79.17470696116743
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7537407127359
snm0_mv = 470.40313319424763
snm1_mv = 236.10563254891602
leak_q1_pa = 0.043735414595458266
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 6.634671052631579

[nominal.ff]
write0_ns = 0.2994569210377289
write0_margin_mv = 418.4523837608934
write0_held_mv = 799.99978581536
write1_ns = 0.5938594273617355
write1_margin_mv = 410.7127495172912
write1_held_mv = 799.7512112901226
margin_mv = 410.7127495172912
read0_ns = 2.795219465517164
read_held0_mv = 799.9997858217924
read_q0_mv = 59.716462782751925
read_held1_mv = 799.7512112522489
read_q1_mv = 799.99996356886
halfselect_qb_mv = 81.5423398288002
halfselect_duty_max = 0.9969907999038696
halfselect_held1_mv = 799.7512112713089
snm0_mv = 466.26066151696256
snm1_mv = 183.92678214176505
leak_q1_pa = 0.16144073924917457
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.5080827657744961

[nominal.sf]
write0_ns = 0.2369293369265879
write0_margin_mv = 419.1461877107964
write0_held_mv = 799.9968097193045
write1_ns = 0.5753252132251561
write1_margin_mv = 421.93687181260606
write1_held_mv = 799.9727969807876
margin_mv = 419.1461877107964
read0_ns = 2.5359395062609593
read_held0_mv = 799.9968098332456
read_q0_mv = 52.33434207082533
read_held1_mv = 799.972796399722
read_q1_mv = 799.9992755492965
halfselect_qb_mv = 79.82084387358826
halfselect_duty_max = 0.9993925541639328
halfselect_held1_mv = 799.9727968379121
snm0_mv = 396.02865649443095
snm1_mv = 216.34235392173068
leak_q1_pa = 0.2929607511442667
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5432687087987429

[nominal.fs]
write0_ns = 0.7919180709006142
write0_margin_mv = 411.51994985404724
write0_held_mv = 799.9999840848307
write1_ns = 0.8057446653775173
write1_margin_mv = 398.2011610817895
write1_held_mv = 795.0010200497933
margin_mv = 398.2011610817895
read0_ns = 7.3322398727055
read_held0_mv = 799.9999840850459
read_q0_mv = 43.174595738856404
read_held1_mv = 795.0010199575515
read_q1_mv = 799.9999957320493
halfselect_qb_mv = 261.8580246913582
halfselect_duty_max = 0.9151539066806436
halfselect_held1_mv = 795.0010226734004
snm0_mv = 417.2055263507072
snm1_mv = 78.54532517370399
leak_q1_pa = 0.04275247690588291
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.18322491310893443

[fault_snm1_mv]
tt = 144.2695586007398
ss = 186.49375845174825
ff = 96.22855438514145
sf = 207.04376455618774
fs = 3.205488987955355e-07
