# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 129
batch = 8
seed = 1
tier = 2
area_um2 = 6.0723
width_nm = 5190
height_nm = 1170
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 345
l2 = 260
l3 = 285
l4 = 190
l5 = 200
w3 = 640
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 441.53301016037597
misses = 0
mean = 466.3952152396536
sigma = 11.43812271960904

[screen.rows."hold_snm1@ss"]
worst = 202.84460703865085
misses = 0
mean = 223.955472751499
sigma = 7.523255486320068

[screen.rows."read_held0@ss"]
worst = 799.999543839927
misses = 0
mean = 799.9997448659836
sigma = 8.312349878457115e-05

[screen.rows."read_held1@ss"]
worst = 799.166189094158
misses = 0
mean = 799.4800788118266
sigma = 0.14646879880513716

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.83897083316536
sigma = 37.077033073891045

[screen.rows."write_t1@ss"]
worst = 0.8463223857419848
misses = 0
mean = 0.7443027919058635
sigma = 0.04666368731740263

[screen.rows."halfselect_held1@ss"]
worst = 799.1661892568812
misses = 0
mean = 799.4800789209319
sigma = 0.1464687932829333

[screen.rows."halfselect_duty@ss"]
worst = 0.9974405849352479
misses = 0
mean = 0.9990759711945429
sigma = 0.0005034545847048344
edge = 0.9975656074404284

[screen.rows."write_read_16x2@ss"]
worst = -225.9955328234684
misses = 4
mean = 267.72664162507346
sigma = 213.82964210939826

[violations]
hold_snm0 = -3.0448267587062285
hold_snm1 = -0.3950392359544057
read_held0 = -7.999940715271319
read_held1 = -7.961530307774632
write_t0 = -0.9834964089995072
write_t1 = -0.9826446891658077
halfselect_held1 = -7.961530308487657
halfselect_duty = -0.436687196552753
write_read_16x2 = -2.977768124361556

[nominal]

[nominal.tt]
write0_ns = 0.41970701571988833
write0_margin_mv = 417.81971917076396
write0_held_mv = 799.9996770267379
write1_ns = 0.6473787120131504
write1_margin_mv = 423.3833937207211
write1_held_mv = 799.8312988706956
margin_mv = 417.81971917076396
read0_ns = 3.795352647161778
read_held0_mv = 799.9996770385518
read_q0_mv = 57.671290739057966
read_held1_mv = 799.8312986847417
read_q1_mv = 799.9998892184146
halfselect_qb_mv = 91.75943517881713
halfselect_duty_max = 0.9990008734166622
halfselect_held1_mv = 799.8312987686552
snm0_mv = 479.2849371481224
snm1_mv = 219.67949819292988
leak_q1_pa = 0.08528334288770978
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.764189929999157

[nominal.ss]
write0_ns = 0.5924256450409562
write0_margin_mv = 416.38829462073824
write0_held_mv = 799.9997309224934
write1_ns = 0.7508712797245067
write1_margin_mv = 422.4938469169345
write1_held_mv = 799.5575858999979
margin_mv = 416.38829462073824
read0_ns = 17.295103423490758
read_held0_mv = 799.9997309329278
read_q0_mv = 52.96842194302293
read_held1_mv = 799.5575853271812
read_q1_mv = 799.9998647164331
halfselect_qb_mv = 89.18102665051491
halfselect_duty_max = 0.9991950085386634
halfselect_held1_mv = 799.5575854303831
snm0_mv = 464.85328828172817
snm1_mv = 225.4400288311412
leak_q1_pa = 0.04424607381869894
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.710372270455143

[nominal.ff]
write0_ns = 0.30817195304722667
write0_margin_mv = 417.79900965667787
write0_held_mv = 799.9995815178798
write1_ns = 0.5952540294420032
write1_margin_mv = 410.50015978298615
write1_held_mv = 799.8050963488236
margin_mv = 410.50015978298615
read0_ns = 2.765403949651386
read_held0_mv = 799.9995815329213
read_q0_mv = 62.145742909427014
read_held1_mv = 799.8050962715464
read_q1_mv = 799.999902734429
halfselect_qb_mv = 95.92152699477245
halfselect_duty_max = 0.9981892257928848
halfselect_held1_mv = 799.8050963486234
snm0_mv = 487.63450721931554
snm1_mv = 202.9004067949642
leak_q1_pa = 0.16973727111346815
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.5341934295112397

[nominal.sf]
write0_ns = 0.23957015910544754
write0_margin_mv = 419.26481077911706
write0_held_mv = 799.9940712593097
write1_ns = 0.5645681200169435
write1_margin_mv = 422.2594329018785
write1_held_mv = 799.9676846746902
margin_mv = 419.26481077911706
read0_ns = 5.934392633376376
read_held0_mv = 799.994071527132
read_q0_mv = 55.5570459283181
read_held1_mv = 799.9676839461944
read_q1_mv = 799.998314631336
halfselect_qb_mv = 91.95591721663362
halfselect_duty_max = 0.997284771874547
halfselect_held1_mv = 799.9676854729287
snm0_mv = 364.48267587062287
snm1_mv = 192.83342393540195
leak_q1_pa = 0.3199467600578654
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5933087926468817

[nominal.fs]
write0_ns = 0.825179550024643
write0_margin_mv = 410.7298057867752
write0_held_mv = 799.9999817432065
write1_ns = 0.8677655417096162
write1_margin_mv = 397.7768124361556
write1_held_mv = 796.1530330605635
margin_mv = 397.7768124361556
read0_ns = 7.503521338087907
read_held0_mv = 799.9999817435277
read_q0_mv = 44.258996353190916
read_held1_mv = 796.1530307774632
read_q1_mv = 799.9999907830037
halfselect_qb_mv = 124.01435810810821
halfselect_duty_max = 0.9555687196552753
halfselect_held1_mv = 796.1530308487658
snm0_mv = 454.2822656904864
snm1_mv = 99.50392359544057
leak_q1_pa = 0.03236690429564426
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1387153132724941

[fault_snm1_mv]
tt = 133.82723080519023
ss = 171.6520130035387
ff = 87.23765795794453
sf = 185.7000979156721
fs = 3.027084092152493e-07
