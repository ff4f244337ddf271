# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 2
batch = 0
seed = 1
tier = 2
area_um2 = 5.0784
width_nm = 5290
height_nm = 960
deck = 0
place = 2
refused = "tier 3 screen: write_t0@ss: 2 of 24 copies miss; write_read_16x2@ss: 2 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 550
l1 = 150
l2 = 150
l3 = 150
l4 = 150
l5 = 220
w3 = 420
w5 = 1100

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 416.0907037822926
misses = 0
mean = 432.5608812717499
sigma = 9.186397951821373

[screen.rows."hold_snm1@ss"]
worst = 231.91109899064207
misses = 0
mean = 248.01882138053037
sigma = 8.70133751083045

[screen.rows."read_held0@ss"]
worst = 799.9995598016211
misses = 0
mean = 799.9997154300244
sigma = 8.384211841835146e-05

[screen.rows."read_held1@ss"]
worst = 798.4795206756245
misses = 0
mean = 799.1795096106872
sigma = 0.2634301572224009

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 2
mean = 8.658257720706695
sigma = 27.51701466304932

[screen.rows."write_t1@ss"]
worst = 0.8621782616495608
misses = 0
mean = 0.756442898590846
sigma = 0.03822612279634911

[screen.rows."halfselect_held1@ss"]
worst = 798.479520738173
misses = 0
mean = 799.179509541711
sigma = 0.2634302682645491

[screen.rows."halfselect_duty@ss"]
worst = 0.9967897264286876
misses = 0
mean = 0.9979996917148432
sigma = 0.0006288965412005003
edge = 0.9961130020912417

[screen.rows."write_read_16x2@ss"]
worst = 31.540688429419983
misses = 2
mean = 373.50857823621413
sigma = 112.77791049130748

[violations]
hold_snm0 = -2.673328581860629
hold_snm1 = -0.7897345080490038
read_held0 = -7.999879424058713
read_held1 = -7.9691424783321905
write_t0 = -0.9827912800625859
write_t1 = -0.983270269235255
halfselect_held1 = -7.969142478388527
halfselect_duty = -0.7495782495886083
write_read_16x2 = -2.939214094157903

[nominal]

[nominal.tt]
write0_ns = 0.2937831725368554
write0_margin_mv = 415.33136630202296
write0_held_mv = 799.9994633293941
write1_ns = 0.6100539725607632
write1_margin_mv = 427.32360656901915
write1_held_mv = 799.8044328487587
margin_mv = 415.33136630202296
read0_ns = 1.7417712669387555
read_held0_mv = 799.9994633621704
read_q0_mv = 68.19456918618782
read_held1_mv = 799.804432784575
read_q1_mv = 799.9998619318424
halfselect_qb_mv = 107.65971975088976
halfselect_duty_max = 0.9992511766031384
halfselect_held1_mv = 799.8044328975885
snm0_mv = 423.5324777486189
snm1_mv = 251.15362982165414
leak_q1_pa = 0.4948708543645042
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 16.039674172781197

[nominal.ss]
write0_ns = 0.5272425242523227
write0_margin_mv = 414.3555496433788
write0_held_mv = 799.9997387407022
write1_ns = 0.7552982376625721
write1_margin_mv = 427.3127541928703
write1_held_mv = 799.205920863189
margin_mv = 414.3555496433788
read0_ns = 5.415980799461664
read_held0_mv = 799.9997387550112
read_q0_mv = 55.57628678017856
read_held1_mv = 799.2059205351533
read_q1_mv = 799.9999195641681
halfselect_qb_mv = 103.65316079762418
halfselect_duty_max = 0.9979285337030888
halfselect_held1_mv = 799.2059206037613
snm0_mv = 433.80387427375007
snm1_mv = 247.91502675294967
leak_q1_pa = 0.06977534869334612
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 10.582323439940804

[nominal.ff]
write0_ns = 0.1836377741390045
write0_margin_mv = 413.5487102099221
write0_held_mv = 799.9984400806492
write1_ns = 0.5071203472123074
write1_margin_mv = 408.4596695832337
write1_held_mv = 799.8594235715575
margin_mv = 408.4596695832337
read0_ns = 1.0461071825489228
read_held0_mv = 799.9984401999654
read_q0_mv = 84.68964439329721
read_held1_mv = 799.8594234771798
read_q1_mv = 799.9996985328162
halfselect_qb_mv = 116.62947744345479
halfselect_duty_max = 0.9994706185534596
halfselect_held1_mv = 799.8594236997277
snm0_mv = 411.1706537947814
snm1_mv = 251.96384852466235
leak_q1_pa = 3.3331993849056163
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 10.490286789815768

[nominal.sf]
write0_ns = 0.13875857462353025
write0_margin_mv = 413.12399302929214
write0_held_mv = 799.9879422135378
write1_ns = 0.49935961012292296
write1_margin_mv = 426.8620688381866
write1_held_mv = 799.9607492797338
margin_mv = 413.12399302929214
read0_ns = 1.0537923419367132
read_held0_mv = 799.9879424058713
read_q0_mv = 29.069008916761938
read_held1_mv = 799.9607446259234
read_q1_mv = 799.9892321093629
halfselect_qb_mv = 107.85933499399809
halfselect_duty_max = 0.9930810956284404
halfselect_held1_mv = 799.9607552125269
snm0_mv = 327.33285818606294
snm1_mv = 183.47368705838088
leak_q1_pa = 5.191817245217556
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 9.627746515912722

[nominal.fs]
write0_ns = 0.8604359968707023
write0_margin_mv = 409.4368104457182
write0_held_mv = 799.9999708143469
write1_ns = 0.8364865382372528
write1_margin_mv = 393.9214094157903
write1_held_mv = 796.9142478341442
margin_mv = 393.9214094157903
read0_ns = 5.4318447474989
read_held0_mv = 799.9999708150303
read_q0_mv = 54.704503960238355
read_held1_mv = 796.9142478332191
read_q1_mv = 799.9999963277605
halfselect_qb_mv = 121.02405271828675
halfselect_duty_max = 0.9868578249588609
halfselect_held1_mv = 796.9142478388527
snm0_mv = 341.5509225704078
snm1_mv = 138.97345080490038
leak_q1_pa = 0.05566597530148876
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.23856848131145103

[fault_snm1_mv]
tt = 142.54160904653477
ss = 129.84898903454987
ff = 110.33288569327631
sf = 175.51251389418974
fs = 5.06728578435307e-07
