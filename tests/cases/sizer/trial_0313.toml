# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 313
batch = 19
seed = 1
tier = 2
area_um2 = 6.306299999999999
width_nm = 5390
height_nm = 1170
deck = 1
place = 3
refused = "tier 3 screen: write_t0@ss: 3 of 24 copies miss; write_read_16x2@ss: 3 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 275
l3 = 285
l4 = 305
l5 = 200
w3 = 555
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 425.5695639809081
misses = 0
mean = 447.8748853536684
sigma = 9.797998342527311

[screen.rows."hold_snm1@ss"]
worst = 226.05256213084203
misses = 0
mean = 246.2690638077838
sigma = 9.04920529525349

[screen.rows."read_held0@ss"]
worst = 799.9994470277039
misses = 0
mean = 799.999651672499
sigma = 9.696373308077047e-05

[screen.rows."read_held1@ss"]
worst = 799.6629330859441
misses = 0
mean = 799.7693961622019
sigma = 0.051006743021678375

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 3
mean = 12.772443586826546
sigma = 32.90587511648518

[screen.rows."write_t1@ss"]
worst = 0.7438647532513301
misses = 0
mean = 0.7026451835046063
sigma = 0.024948690198672897

[screen.rows."halfselect_held1@ss"]
worst = 799.6629331255303
misses = 0
mean = 799.7693961857483
sigma = 0.051006743152519615

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -158.18000788872178
misses = 3
mean = 344.56643123623473
sigma = 171.76605458779858

[violations]
hold_snm0 = -3.1038279486373046
hold_snm1 = -0.6539290077911708
read_held0 = -7.999956253180995
read_held1 = -7.978620925648504
write_t0 = -0.9841444921063419
write_t1 = -0.9849046620820309
halfselect_held1 = -7.978620925658694
halfselect_duty = -0.6845426717251535
write_read_16x2 = -2.98329582444711

[nominal]

[nominal.tt]
write0_ns = 0.41652321220509414
write0_margin_mv = 418.5450072261172
write0_held_mv = 799.9996751234975
write1_ns = 0.6246911484922606
write1_margin_mv = 423.04580222276
write1_held_mv = 799.8983214465585
margin_mv = 418.5450072261172
read0_ns = 3.5423676323896416
read_held0_mv = 799.9996751326576
read_q0_mv = 50.064231913672316
read_held1_mv = 799.8983213812771
read_q1_mv = 799.9999740303252
halfselect_qb_mv = 78.89615638403173
halfselect_duty_max = 0.9998240824788809
halfselect_held1_mv = 799.8983213971972
snm0_mv = 463.832401566746
snm1_mv = 238.17473193356994
leak_q1_pa = 0.021872694627722566
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.7088595141216734

[nominal.ss]
write0_ns = 0.5875728809459151
write0_margin_mv = 417.009306462477
write0_held_mv = 799.9996364898356
write1_ns = 0.7033935661126947
write1_margin_mv = 422.05575772018267
write1_held_mv = 799.7955631053758
margin_mv = 417.009306462477
read0_ns = 9.70289047507012
read_held0_mv = 799.9996365019203
read_q0_mv = 48.98446161165515
read_held1_mv = 799.7955629969848
read_q1_mv = 799.9999604078585
halfselect_qb_mv = 78.38765720212635
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7955630182114
snm0_mv = 447.292851286493
snm1_mv = 247.5101577234965
leak_q1_pa = 0.014981939300273694
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.272202581599934

[nominal.ff]
write0_ns = 0.306761350099638
write0_margin_mv = 418.55448086669264
write0_held_mv = 799.9996807364795
write1_ns = 0.5829716677718295
write1_margin_mv = 410.79964036839135
write1_held_mv = 799.836030056278
margin_mv = 410.79964036839135
read0_ns = 2.503480922041291
read_held0_mv = 799.9996807442565
read_q0_mv = 50.72835296539219
read_held1_mv = 799.836030032314
read_q1_mv = 799.9999817428087
halfselect_qb_mv = 79.8639327694696
halfselect_duty_max = 0.9989294148981571
halfselect_held1_mv = 799.8360300431005
snm0_mv = 470.4514836735079
snm1_mv = 214.79209362822735
leak_q1_pa = 0.03454224753451918
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.10871116282481963

[nominal.sf]
write0_ns = 0.24082635687470422
write0_margin_mv = 419.02696487724194
write0_held_mv = 799.9956252383352
write1_ns = 0.5631428390666144
write1_margin_mv = 421.9574724866041
write1_held_mv = 799.975889472726
margin_mv = 419.02696487724194
read0_ns = 3.583115900609954
read_held0_mv = 799.9956253180995
read_q0_mv = 34.99892100123031
read_held1_mv = 799.9758888938268
read_q1_mv = 799.999401931262
halfselect_qb_mv = 79.07288591353755
halfselect_duty_max = 0.999039520509541
halfselect_held1_mv = 799.9758893204317
snm0_mv = 370.38279486373045
snm1_mv = 204.4824739180478
leak_q1_pa = 0.1111760423305741
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2061646863824523

[nominal.fs]
write0_ns = 0.7927753946829093
write0_margin_mv = 411.92663320374066
write0_held_mv = 799.9999754911789
write1_ns = 0.7547668958984559
write1_margin_mv = 398.32958244471104
write1_held_mv = 797.8620929422034
margin_mv = 398.32958244471104
read0_ns = 8.021386859722071
read_held0_mv = 799.9999754917095
read_q0_mv = 48.65933117250643
read_held1_mv = 797.8620925648504
read_q1_mv = 799.9999980092211
halfselect_qb_mv = 90.29528262962461
halfselect_duty_max = 0.9803542671725154
halfselect_held1_mv = 797.8620925658694
snm0_mv = 420.0888687078287
snm1_mv = 125.39290077911708
leak_q1_pa = 0.012737857643663197
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.05459102500241623

[fault_snm1_mv]
tt = 174.57294147219454
ss = 207.4382295640542
ff = 130.9962811991184
sf = 198.6873005220983
fs = 36.86039403664243
