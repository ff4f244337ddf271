# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 136
batch = 8
seed = 1
tier = 2
area_um2 = 7.2125
width_nm = 5770
height_nm = 1250
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 345
l5 = 195
w3 = 810
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 435.3073953965707
misses = 0
mean = 456.07062332513055
sigma = 9.330537206574496

[screen.rows."hold_snm1@ss"]
worst = 216.83194235226745
misses = 0
mean = 236.04165561010703
sigma = 8.963088411519944

[screen.rows."read_held0@ss"]
worst = 799.99956252387
misses = 0
mean = 799.9997216517318
sigma = 7.338734289999814e-05

[screen.rows."read_held1@ss"]
worst = 799.6730363565954
misses = 0
mean = 799.7749407130544
sigma = 0.04851603657339455

[screen.rows."write_t0@ss"]
worst = 0.8368444286876144
misses = 0
mean = 0.6532303089022438
sigma = 0.08364806633281394

[screen.rows."write_t1@ss"]
worst = 0.7668654771730985
misses = 0
mean = 0.7387056029159371
sigma = 0.01935608774930097

[screen.rows."halfselect_held1@ss"]
worst = 799.6730364057473
misses = 0
mean = 799.7749407455484
sigma = 0.048516036239850215

[screen.rows."halfselect_duty@ss"]
worst = 0.9982332149520516
misses = 0
mean = 0.9991519344815364
sigma = 0.0002903333685775405
edge = 0.9982809343758038

[screen.rows."write_read_16x2@ss"]
worst = 395.1212801551371
misses = 0
mean = 415.9056273170164
sigma = 4.441509014009617
read0_ns_mean = 7.456175373043384
read0_ns_sigma = 4.402066618709922
edge = 20.66237522917315

[violations]
hold_snm0 = -3.219707905463374
hold_snm1 = -0.6408140036771927
read_held0 = -7.999967109821788
read_held1 = -7.978772178090895
write_t0 = -0.9819908464434439
write_t1 = -0.9840157944152469
halfselect_held1 = -7.978772178110275
halfselect_duty = -0.6659153913557525
write_read_16x2 = -2.9826723443566228

[nominal]

[nominal.tt]
write0_ns = 0.4572638651216199
write0_margin_mv = 418.4469767866464
write0_held_mv = 799.9997269555683
write1_ns = 0.641700915159845
write1_margin_mv = 425.4757685928582
write1_held_mv = 799.8979361147785
margin_mv = 418.4469767866464
read0_ns = 3.7375012146871285
read_held0_mv = 799.9997269632587
read_q0_mv = 50.46153990187802
read_held1_mv = 799.8979360444123
read_q1_mv = 799.9999697421053
halfselect_qb_mv = 77.73288241415197
halfselect_duty_max = 0.9992525223642588
halfselect_held1_mv = 799.8979360644356
snm0_mv = 472.219505265173
snm1_mv = 228.9495760232754
leak_q1_pa = 0.026951148534185187
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8734871593319485

[nominal.ss]
write0_ns = 0.6332591207612221
write0_margin_mv = 416.82637596503935
write0_held_mv = 799.9997087076379
write1_ns = 0.7341462679865742
write1_margin_mv = 424.593416804768
write1_held_mv = 799.7997399765502
margin_mv = 416.82637596503935
read0_ns = 5.552471524202517
read_held0_mv = 799.9997087173141
read_q0_mv = 49.62220295756259
read_held1_mv = 799.7997398546678
read_q1_mv = 799.9999534088682
halfselect_qb_mv = 77.42212221967443
halfselect_duty_max = 0.9992031864821911
halfselect_held1_mv = 799.7997398792472
snm0_mv = 455.26965441034423
snm1_mv = 237.2973460302483
leak_q1_pa = 0.017781396417487067
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.6967316905630083

[nominal.ff]
write0_ns = 0.3419285949869746
write0_margin_mv = 418.52462015317724
write0_held_mv = 799.9997218698144
write1_ns = 0.5948273148182466
write1_margin_mv = 411.73670514992534
write1_held_mv = 799.8329293025188
margin_mv = 411.73670514992534
read0_ns = 2.644085645274842
read_held0_mv = 799.9997218768459
read_q0_mv = 51.122367719521584
read_held1_mv = 799.8329292709338
read_q1_mv = 799.9999782518543
halfselect_qb_mv = 78.56946016108638
halfselect_duty_max = 0.9985714526847005
halfselect_held1_mv = 799.8329292842686
snm0_mv = 480.2475370393099
snm1_mv = 208.26569213338925
leak_q1_pa = 0.04414658886553541
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.1389378432291171

[nominal.sf]
write0_ns = 0.2580448294352138
write0_margin_mv = 418.5882891893421
write0_held_mv = 799.9967108990154
write1_ns = 0.5785678074896765
write1_margin_mv = 424.43306343758127
write1_held_mv = 799.9751090594681
margin_mv = 418.5882891893421
read0_ns = 2.062077673528634
read_held0_mv = 799.9967109821788
read_q0_mv = 41.528080646337614
read_held1_mv = 799.9751083777334
read_q1_mv = 799.9992616002262
halfselect_qb_mv = 77.81435692020425
halfselect_duty_max = 0.9986743861809373
halfselect_held1_mv = 799.975108941656
snm0_mv = 381.9707905463374
snm1_mv = 196.96389028614223
leak_q1_pa = 0.14896118134544473
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2762347800331235

[nominal.fs]
write0_ns = 0.9004576778278022
write0_margin_mv = 411.8622266210287
write0_held_mv = 799.9999775287797
write1_ns = 0.7992102792376556
write1_margin_mv = 398.26723443566226
write1_held_mv = 797.8772186013747
margin_mv = 398.26723443566226
read0_ns = 8.743852332027515
read_held0_mv = 799.9999775292406
read_q0_mv = 47.950804247981424
read_held1_mv = 797.8772178090895
read_q1_mv = 799.9999978894051
halfselect_qb_mv = 89.56194182189341
halfselect_duty_max = 0.9784915391355753
halfselect_held1_mv = 797.8772178110275
snm0_mv = 434.7710154228893
snm1_mv = 124.08140036771927
leak_q1_pa = 0.014121127548322432
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06051912205548796

[fault_snm1_mv]
tt = 171.47719236381306
ss = 199.72348083331448
ff = 132.97937415323602
sf = 191.38402113754654
fs = 41.17942161864242
