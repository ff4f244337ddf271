# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 240
batch = 15
seed = 1
tier = 2
area_um2 = 6.018750000000001
width_nm = 5625
height_nm = 1070
deck = 0
place = 0

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 160
l2 = 260
l3 = 240
l4 = 255
l5 = 195
w3 = 445
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 445.44368422512537
misses = 0
mean = 460.27575435762424
sigma = 8.423156809160046

[screen.rows."hold_snm1@ss"]
worst = 220.56198566297485
misses = 0
mean = 233.27893622984064
sigma = 7.336312727912505

[screen.rows."read_held0@ss"]
worst = 799.9997055998509
misses = 0
mean = 799.9998044617399
sigma = 4.647722921059467e-05

[screen.rows."read_held1@ss"]
worst = 799.415431283029
misses = 0
mean = 799.6287937888607
sigma = 0.08491182379103443

[screen.rows."write_t0@ss"]
worst = 0.4090002519346694
misses = 0
mean = 0.36826633663414854
sigma = 0.022199978214785462

[screen.rows."write_t1@ss"]
worst = 0.7181231855574737
misses = 0
mean = 0.6752006927319562
sigma = 0.016284419527652864

[screen.rows."halfselect_held1@ss"]
worst = 799.4154313758039
misses = 0
mean = 799.6287938947733
sigma = 0.0849118245243495

[screen.rows."halfselect_duty@ss"]
worst = 0.9981211833655834
misses = 0
mean = 0.9988869175625344
sigma = 0.00035254863949754314
edge = 0.9978292716440418

[screen.rows."write_read_16x2@ss"]
worst = 417.5463117283366
misses = 0
mean = 417.8543988560017
sigma = 0.1834177104174272
read0_ns_mean = 2.756472289401749
read0_ns_sigma = 0.9914504663937079
edge = 5.7308236885828725

[violations]
hold_snm0 = -3.3205303022670893
hold_snm1 = -0.42118827893156663
read_held0 = -7.999974845743902
read_held1 = -7.966290202804955
write_t0 = -0.9914411854971072
write_t1 = -0.9856217144597125
halfselect_held1 = -7.966290203330285
halfselect_duty = -0.460124571755528
write_read_16x2 = -2.9619853999725088

[nominal]

[nominal.tt]
write0_ns = 0.24829886229497866
write0_margin_mv = 418.208625220813
write0_held_mv = 799.9998197275459
write1_ns = 0.6052566951939014
write1_margin_mv = 425.3935019658704
write1_held_mv = 799.8240012206172
margin_mv = 418.208625220813
read0_ns = 1.524880445597944
read_held0_mv = 799.9998197367923
read_q0_mv = 67.69546884414018
read_held1_mv = 799.8240008044146
read_q1_mv = 799.9995685262863
halfselect_qb_mv = 81.67836075752878
halfselect_duty_max = 0.9986908286809921
halfselect_held1_mv = 799.8240010342844
snm0_mv = 479.0586865439971
snm1_mv = 212.94850632383245
leak_q1_pa = 0.5339005333757779
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 17.302995298598717

[nominal.ss]
write0_ns = 0.3660882351249448
write0_margin_mv = 417.8710433971179
write0_held_mv = 799.9998166221926
write1_ns = 0.6743877782015915
write1_margin_mv = 424.83346482055464
write1_held_mv = 799.6342659189704
margin_mv = 417.8710433971179
read0_ns = 2.3830265335577536
read_held0_mv = 799.9998166340332
read_q0_mv = 65.67633932670746
read_held1_mv = 799.6342656607392
read_q1_mv = 799.9998161369138
halfselect_qb_mv = 81.20170198376923
halfselect_duty_max = 0.9986449861899018
halfselect_held1_mv = 799.6342657603427
snm0_mv = 461.50782728071204
snm1_mv = 233.1119004585656
leak_q1_pa = 0.10269598826458363
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 15.579001750933008

[nominal.ff]
write0_ns = 0.1694064281563321
write0_margin_mv = 416.72072234823776
write0_held_mv = 799.9998078599044
write1_ns = 0.5530455567904085
write1_margin_mv = 409.96088758850334
write1_held_mv = 799.775950298981
margin_mv = 409.96088758850334
read0_ns = 1.1056376734244395
read_held0_mv = 799.999807868885
read_q0_mv = 69.86530385698481
read_held1_mv = 799.775949421679
read_q1_mv = 799.9989135502481
halfselect_qb_mv = 83.30463671679686
halfselect_duty_max = 0.9970043487846851
halfselect_held1_mv = 799.7759499806368
snm0_mv = 494.38606108545133
snm1_mv = 185.03953653307633
leak_q1_pa = 2.959696664025882
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 9.314794355565283

[nominal.sf]
write0_ns = 0.13959257231462097
write0_margin_mv = 416.4798390869292
write0_held_mv = 799.9974845549597
write1_ns = 0.5330808444269195
write1_margin_mv = 424.5541463037329
write1_held_mv = 799.949047845219
margin_mv = 416.4798390869292
read0_ns = 0.9219803817616139
read_held0_mv = 799.9974845743902
read_q0_mv = 23.11453070778119
read_held1_mv = 799.9490376752569
read_q1_mv = 799.9858092705357
halfselect_qb_mv = 81.55628370612685
halfselect_duty_max = 0.9959599664434791
halfselect_held1_mv = 799.9490460858725
snm0_mv = 392.0530302267089
snm1_mv = 168.9813095362501
leak_q1_pa = 3.9849164936432584
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 7.389660320423964

[nominal.fs]
write0_ns = 0.4279407251446372
write0_margin_mv = 415.2356511710683
write0_held_mv = 799.9999867289481
write1_ns = 0.7189142770143775
write1_margin_mv = 396.19853999725086
write1_held_mv = 796.6290211734233
margin_mv = 396.19853999725086
read0_ns = 2.9713445249969226
read_held0_mv = 799.9999867295511
read_q0_mv = 73.52749543866156
read_held1_mv = 796.6290202804955
read_q1_mv = 799.9999837008377
halfselect_qb_mv = 111.50787401574811
halfselect_duty_max = 0.9579124571755528
halfselect_held1_mv = 796.6290203330285
snm0_mv = 419.884319537956
snm1_mv = 102.11882789315666
leak_q1_pa = 0.08576941782668934
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.367584609908778

[fault_snm1_mv]
tt = 148.6406752535394
ss = 185.8699337293606
ff = 104.12206493107416
sf = 163.4925132461399
fs = 12.1497694977425
