# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 293
batch = 18
seed = 1
tier = 2
area_um2 = 6.4116
width_nm = 5480
height_nm = 1170
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 320
l3 = 285
l4 = 255
l5 = 200
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 434.8541554693522
misses = 0
mean = 453.98906189039263
sigma = 8.731279610217056

[screen.rows."hold_snm1@ss"]
worst = 220.5936000571106
misses = 0
mean = 243.51564345657482
sigma = 8.834521500268366

[screen.rows."read_held0@ss"]
worst = 799.9996585856013
misses = 0
mean = 799.9997929041624
sigma = 5.8418749835665736e-05

[screen.rows."read_held1@ss"]
worst = 799.4275870097355
misses = 0
mean = 799.619943279948
sigma = 0.0912506730558394

[screen.rows."write_t0@ss"]
worst = 0.7358595035361404
misses = 0
mean = 0.6174727198238492
sigma = 0.05441922999283149

[screen.rows."write_t1@ss"]
worst = 0.7532709902137356
misses = 0
mean = 0.7194778318736882
sigma = 0.022271958047613696

[screen.rows."halfselect_held1@ss"]
worst = 799.4275870503418
misses = 0
mean = 799.6199433007981
sigma = 0.09125067203707868

[screen.rows."halfselect_duty@ss"]
worst = 0.999872513115406
misses = 0
mean = 0.9999946880464753
sigma = 2.6023151346024724e-05
edge = 0.9999166185924372

[screen.rows."write_read_16x2@ss"]
worst = 239.58438186028985
misses = 0
mean = 411.2755300618476
sigma = 36.57227730216483
read0_ns_mean = 7.8167485188842
read0_ns_sigma = 6.112252617220336
edge = 26.15350637054521

[violations]
hold_snm0 = -3.217253355560589
hold_snm1 = -0.5445803804712106
read_held0 = -7.999970589202311
read_held1 = -7.971784785659983
write_t0 = -0.9842475405233994
write_t1 = -0.9847465650638222
halfselect_held1 = -7.971784785685856
halfselect_duty = -0.6091265445053573
write_read_16x2 = -2.9826719700395445

[nominal]

[nominal.tt]
write0_ns = 0.4347278811440507
write0_margin_mv = 420.421183061043
write0_held_mv = 799.9997889577945
write1_ns = 0.6284642016344577
write1_margin_mv = 423.6043618637559
write1_held_mv = 799.8406450542456
margin_mv = 420.421183061043
read0_ns = 3.5027724033309653
read_held0_mv = 799.9997889642955
read_q0_mv = 50.990230968942285
read_held1_mv = 799.8406449780841
read_q1_mv = 799.9999782140437
halfselect_qb_mv = 81.5621700758826
halfselect_duty_max = 0.9996249992400408
halfselect_held1_mv = 799.8406449904828
snm0_mv = 463.2385820408194
snm1_mv = 232.36354286024329
leak_q1_pa = 0.022033590230119415
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.7141491664558207

[nominal.ss]
write0_ns = 0.6058115366565318
write0_margin_mv = 418.7652842751592
write0_held_mv = 799.9997822354509
write1_ns = 0.7132226249216558
write1_margin_mv = 422.6336222957859
write1_held_mv = 799.6671759193173
margin_mv = 418.7652842751592
read0_ns = 5.169497836503481
read_held0_mv = 799.999782242402
read_q0_mv = 49.769710529341545
read_held1_mv = 799.6671757093056
read_q1_mv = 799.9999686644924
halfselect_qb_mv = 80.9039272800322
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6671757277481
snm0_mv = 453.56293836692834
snm1_mv = 245.42059601567266
leak_q1_pa = 0.01514153386006356
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.296369376479874

[nominal.ff]
write0_ns = 0.3257326107621328
write0_margin_mv = 420.50065869777217
write0_held_mv = 799.9997788786765
write1_ns = 0.5866171634156103
write1_margin_mv = 410.9659670185365
write1_held_mv = 799.7992664028008
margin_mv = 410.9659670185365
read0_ns = 2.476859367417916
read_held0_mv = 799.9997788845435
read_q0_mv = 51.883142874786344
read_held1_mv = 799.7992663903112
read_q1_mv = 799.9999833062201
halfselect_qb_mv = 83.1501270272152
halfselect_duty_max = 0.9986381726339459
halfselect_held1_mv = 799.7992664014074
snm0_mv = 465.33933034452076
snm1_mv = 207.23882114511156
leak_q1_pa = 0.03460556494139233
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.10890987757107566

[nominal.sf]
write0_ns = 0.260311563757492
write0_margin_mv = 420.8420581088602
write0_held_mv = 799.9970588633435
write1_ns = 0.5668599075972054
write1_margin_mv = 422.5539683078472
write1_held_mv = 799.9650779362768
margin_mv = 420.8420581088602
read0_ns = 2.052996896138893
read_held0_mv = 799.9970589202311
read_q0_mv = 35.710489410077095
read_held1_mv = 799.9650775318712
read_q1_mv = 799.9994731396793
halfselect_qb_mv = 81.56851260772429
halfselect_duty_max = 0.9990658881142735
halfselect_held1_mv = 799.9650779225268
snm0_mv = 381.7253355560589
snm1_mv = 208.92432165650808
leak_q1_pa = 0.11132891483689455
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.20644921061668486

[nominal.fs]
write0_ns = 0.7876229738300324
write0_margin_mv = 413.79935930640664
write0_held_mv = 799.9999847360936
write1_ns = 0.7626717468088913
write1_margin_mv = 398.26719700395444
write1_held_mv = 797.1784775489845
margin_mv = 398.26719700395444
read0_ns = 7.726858438585495
read_held0_mv = 799.9999847364534
read_q0_mv = 51.88188613360284
read_held1_mv = 797.1784785659983
read_q1_mv = 799.9999983291227
halfselect_qb_mv = 100.21803546430246
halfselect_duty_max = 0.9728126544505358
halfselect_held1_mv = 797.1784785685857
snm0_mv = 409.1002522604076
snm1_mv = 114.45803804712106
leak_q1_pa = 0.012538798124794859
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05373770979313421

[fault_snm1_mv]
tt = 155.0720187756655
ss = 190.63075488884292
ff = 111.8255611000767
sf = 200.1286277320932
fs = 17.69292272769671
