# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 146
batch = 9
seed = 1
tier = 2
area_um2 = 6.554
width_nm = 5800
height_nm = 1130
deck = 0
place = 2
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 760
l1 = 305
l2 = 260
l3 = 290
l4 = 285
l5 = 195
w3 = 900
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.1257745210635
misses = 0
mean = 464.47240625073107
sigma = 12.282740613206496

[screen.rows."hold_snm1@ss"]
worst = 194.22867917671914
misses = 0
mean = 203.36563932791563
sigma = 5.199955421498486

[screen.rows."read_held0@ss"]
worst = 799.999408747252
misses = 0
mean = 799.9996274213954
sigma = 9.175544013209064e-05

[screen.rows."read_held1@ss"]
worst = 799.6424633218058
misses = 0
mean = 799.7659780969282
sigma = 0.049647463025675805

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.436796514377605
sigma = 19.928891325292884

[screen.rows."write_t1@ss"]
worst = 0.7336085855326928
misses = 0
mean = 0.6875355594115771
sigma = 0.02766018892838695

[screen.rows."halfselect_held1@ss"]
worst = 799.6424635829724
misses = 0
mean = 799.7659784006356
sigma = 0.04964746668895446

[screen.rows."halfselect_duty@ss"]
worst = 0.9987104330211878
misses = 0
mean = 0.9992455455164114
sigma = 0.0002790474031330031
edge = 0.9984084033070124

[screen.rows."write_read_16x2@ss"]
worst = 61.97401198145525
misses = 1
mean = 379.08742244132753
sigma = 106.29197896555141

[violations]
hold_snm0 = -3.1706285089307857
hold_snm1 = -0.426968473704693
read_held0 = -7.99995561062033
read_held1 = -7.971446711715797
write_t0 = -0.9915702339697507
write_t1 = -0.9850701720799089
halfselect_held1 = -7.9714467128057
halfselect_duty = -0.4693534103631969
write_read_16x2 = -2.9675288787622884

[nominal]

[nominal.tt]
write0_ns = 0.24685576422380784
write0_margin_mv = 418.56907267332645
write0_held_mv = 799.999700369153
write1_ns = 0.6233511124630979
write1_margin_mv = 425.51796921682114
write1_held_mv = 799.8842103389878
margin_mv = 418.56907267332645
read0_ns = 1.6327304469587602
read_held0_mv = 799.9997003865614
read_q0_mv = 73.12796529346308
read_held1_mv = 799.8842098498851
read_q1_mv = 799.9995315760848
halfselect_qb_mv = 79.69320388349522
halfselect_duty_max = 0.9985283287242055
halfselect_held1_mv = 799.8842101674412
snm0_mv = 498.7432608150187
snm1_mv = 197.20866928049816
leak_q1_pa = 0.3552720184013536
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 11.515019257260128

[nominal.ss]
write0_ns = 0.3670485900221312
write0_margin_mv = 417.8920396337905
write0_held_mv = 799.9996524832458
write1_ns = 0.7023748106092427
write1_margin_mv = 424.88511660697935
write1_held_mv = 799.7689338774825
margin_mv = 417.8920396337905
read0_ns = 5.629299057237816
read_held0_mv = 799.9996524981275
read_q0_mv = 57.729958940470866
read_held1_mv = 799.7689333651442
read_q1_mv = 799.9995980427234
halfselect_qb_mv = 79.05729301283715
halfselect_duty_max = 0.9990988662466407
halfselect_held1_mv = 799.7689336539157
snm0_mv = 466.51933123779884
snm1_mv = 203.46822276287153
leak_q1_pa = 0.12449394813651704
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 18.886067205052715

[nominal.ff]
write0_ns = 0.167636416043063
write0_margin_mv = 417.5777944089356
write0_held_mv = 799.9997107609204
write1_ns = 0.5690804324404439
write1_margin_mv = 410.5232324003526
write1_held_mv = 799.8133376486647
margin_mv = 410.5232324003526
read0_ns = 1.2390105624627807
read_held0_mv = 799.9997107797992
read_q0_mv = 85.64911355406967
read_held1_mv = 799.8133371174331
read_q1_mv = 799.9994171171867
halfselect_qb_mv = 80.91266908380986
halfselect_duty_max = 0.9969396740198135
halfselect_held1_mv = 799.8133374924448
snm0_mv = 523.8565687466155
snm1_mv = 181.26488315746957
leak_q1_pa = 1.014407958674357
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 3.1925399841128153

[nominal.sf]
write0_ns = 0.13907568166180617
write0_margin_mv = 418.15149506770325
write0_held_mv = 799.995560989489
write1_ns = 0.5446769737881141
write1_margin_mv = 424.6047373271595
write1_held_mv = 799.9666136665431
margin_mv = 418.15149506770325
read0_ns = 1.9768581415702187
read_held0_mv = 799.9955610620331
read_q0_mv = 33.874457041210334
read_held1_mv = 799.9666067279347
read_q1_mv = 799.9918679424695
halfselect_qb_mv = 79.8332938835267
halfselect_duty_max = 0.9941444555297494
halfselect_held1_mv = 799.9666131740192
snm0_mv = 377.0628508930786
snm1_mv = 156.0155004126981
leak_q1_pa = 1.5563533534851404
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.886099327654354

[nominal.fs]
write0_ns = 0.42148830151245953
write0_margin_mv = 415.3766886533775
write0_held_mv = 799.9999786061404
write1_ns = 0.7464913960045578
write1_margin_mv = 396.75288787622884
write1_held_mv = 797.1446675439729
margin_mv = 396.75288787622884
read0_ns = 2.5305731625949193
read_held0_mv = 799.9999786066766
read_q0_mv = 60.169764465899455
read_held1_mv = 797.1446711715797
read_q1_mv = 799.9999678030006
halfselect_qb_mv = 102.53718400940632
halfselect_duty_max = 0.9588353410363197
halfselect_held1_mv = 797.14467128057
snm0_mv = 499.3335797576828
snm1_mv = 102.6968473704693
leak_q1_pa = 0.09640964242219052
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.4131842090589744

[fault_snm1_mv]
tt = 152.59146780043895
ss = 178.75909587955303
ff = 110.93789130870947
sf = 152.98077290711797
fs = 14.052306988906178
