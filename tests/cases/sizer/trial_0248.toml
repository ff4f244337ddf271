# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 248
batch = 15
seed = 1
tier = 2
area_um2 = 5.7031
width_nm = 5330
height_nm = 1070
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 700
l1 = 185
l2 = 260
l3 = 205
l4 = 255
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 431.9810662690344
misses = 0
mean = 449.644211951377
sigma = 9.429497075071982

[screen.rows."hold_snm1@ss"]
worst = 218.8545472066732
misses = 0
mean = 245.6420422783286
sigma = 9.789820916348384

[screen.rows."read_held0@ss"]
worst = 799.9997239260889
misses = 0
mean = 799.9998365511611
sigma = 4.742680606729931e-05

[screen.rows."read_held1@ss"]
worst = 799.3142110570758
misses = 0
mean = 799.5543401651421
sigma = 0.11257335689326498

[screen.rows."write_t0@ss"]
worst = 0.7657840580893573
misses = 0
mean = 0.6091444018902076
sigma = 0.07181465739736669

[screen.rows."write_t1@ss"]
worst = 0.7574183123174123
misses = 0
mean = 0.7223959685553053
sigma = 0.022493625861147466

[screen.rows."halfselect_held1@ss"]
worst = 799.3142110847621
misses = 0
mean = 799.5543401819162
sigma = 0.11257335611975056

[screen.rows."halfselect_duty@ss"]
worst = 0.9977848092094064
misses = 0
mean = 0.9995380922143037
sigma = 0.0005316009321413393
edge = 0.9979432894178797

[screen.rows."write_read_16x2@ss"]
worst = 416.0864912406736
misses = 0
mean = 416.95405969510654
sigma = 0.4006033903557203
read0_ns_mean = 5.667025973298585
read0_ns_sigma = 1.9084840753469683
edge = 11.39247819933949

[violations]
hold_snm0 = -3.115293718547234
hold_snm1 = -0.4244424817177446
read_held0 = -7.999975829625173
read_held1 = -7.964221845192323
write_t0 = -0.9829041359587317
write_t1 = -0.984573109103388
halfselect_held1 = -7.964221845227571
halfselect_duty = -0.4778644972890611
write_read_16x2 = -2.9707949702952816

[nominal]

[nominal.tt]
write0_ns = 0.42225483506729766
write0_margin_mv = 418.5428035560292
write0_held_mv = 799.9998296528006
write1_ns = 0.6291461434297076
write1_margin_mv = 424.6735315336714
write1_held_mv = 799.8158599187789
margin_mv = 418.5428035560292
read0_ns = 3.415812101326395
read_held0_mv = 799.9998296576518
read_q0_mv = 51.560128120989035
read_held1_mv = 799.8158598673926
read_q1_mv = 799.999984664965
halfselect_qb_mv = 81.7183779581127
halfselect_duty_max = 0.999155642464757
halfselect_held1_mv = 799.8158598758686
snm0_mv = 447.7151106130764
snm1_mv = 229.7755206478671
leak_q1_pa = 0.03153835756935752
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.0222161497200646

[nominal.ss]
write0_ns = 0.594008709144525
write0_margin_mv = 416.96078329262735
write0_held_mv = 799.9998276447318
write1_ns = 0.7143798167601716
write1_margin_mv = 423.89270688403457
write1_held_mv = 799.6129936031184
margin_mv = 416.96078329262735
read0_ns = 4.872523904023254
read_held0_mv = 799.9998276504414
read_q0_mv = 50.51300096033595
read_held1_mv = 799.6129935976878
read_q1_mv = 799.9999749122633
halfselect_qb_mv = 81.27677138271045
halfselect_duty_max = 0.9992940342053771
halfselect_held1_mv = 799.6129936112761
snm0_mv = 449.83862438414144
snm1_mv = 248.27027601125116
leak_q1_pa = 0.020375187278195286
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.0901067578825567

[nominal.ff]
write0_ns = 0.3172700285626995
write0_margin_mv = 418.4741720280486
write0_held_mv = 799.9998182087429
write1_ns = 0.5861808414198322
write1_margin_mv = 410.33782018169074
write1_held_mv = 799.7705201714655
margin_mv = 410.33782018169074
read0_ns = 2.4225059727047835
read_held0_mv = 799.999818213565
read_q0_mv = 52.304601199306134
read_held1_mv = 799.7705201894421
read_q1_mv = 799.9999894920328
halfselect_qb_mv = 83.31193056391737
halfselect_duty_max = 0.9981152545660734
halfselect_held1_mv = 799.770520195593
snm0_mv = 438.34327556691454
snm1_mv = 199.08315288051446
leak_q1_pa = 0.052678568451222485
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.16578883917539466

[nominal.sf]
write0_ns = 0.2423499503575588
write0_margin_mv = 418.68372891130554
write0_held_mv = 799.9975829117338
write1_ns = 0.5645685786348622
write1_margin_mv = 423.81467053654467
write1_held_mv = 799.9613433496021
margin_mv = 418.68372891130554
read0_ns = 1.6403155808865222
read_held0_mv = 799.9975829625173
read_q0_mv = 37.95870755161737
read_held1_mv = 799.9613429715645
read_q1_mv = 799.9995112022843
halfselect_qb_mv = 81.52408446057413
halfselect_duty_max = 0.9992683101445436
halfselect_held1_mv = 799.9613432998085
snm0_mv = 390.9612562221131
snm1_mv = 220.80050569216135
leak_q1_pa = 0.1845095239593362
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.34215418487865223

[nominal.fs]
write0_ns = 0.8547932020634121
write0_margin_mv = 411.54565980831154
write0_held_mv = 799.9999876687962
write1_ns = 0.7713445448305976
write1_margin_mv = 397.07949702952817
write1_held_mv = 796.422184565017
margin_mv = 397.07949702952817
read0_ns = 8.091865631644481
read_held0_mv = 799.999987669083
read_q0_mv = 49.087245705102596
read_held1_mv = 796.4221845192322
read_q1_mv = 799.9999990695934
halfselect_qb_mv = 116.62676366843043
halfselect_duty_max = 0.9596864497289062
halfselect_held1_mv = 796.4221845227571
snm0_mv = 371.5293718547234
snm1_mv = 102.44424817177446
leak_q1_pa = 0.014971528399276507
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06416393588570858

[fault_snm1_mv]
tt = 157.44434467701672
ss = 194.78199873116307
ff = 113.4226470800197
sf = 211.36908308852134
fs = 17.676088835648624
