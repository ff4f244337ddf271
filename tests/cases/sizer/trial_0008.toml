# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 8
batch = 0
seed = 1
tier = 2
area_um2 = 5.762550000000001
width_nm = 4685
height_nm = 1230
deck = 1
place = 2
refused = "tier 3 screen: write_t0@ss: 11 of 24 copies miss; write_read_16x2@ss: 11 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 535
l1 = 310
l2 = 170
l3 = 240
l4 = 335
l5 = 210
w3 = 645
w5 = 520

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 434.0989432818886
misses = 0
mean = 460.5619783863787
sigma = 11.418847071278567

[screen.rows."hold_snm1@ss"]
worst = 214.74895306299786
misses = 0
mean = 237.3715152519334
sigma = 8.792173589091714

[screen.rows."read_held0@ss"]
worst = 799.99944493207
misses = 0
mean = 799.9996716540052
sigma = 0.00010491897652088403

[screen.rows."read_held1@ss"]
worst = 799.4958667416022
misses = 0
mean = 799.673037742635
sigma = 0.08333946524051905

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 11
mean = 45.390160206912434
sigma = 49.43541346329992

[screen.rows."write_t1@ss"]
worst = 0.8375917158699053
misses = 0
mean = 0.7321049313847953
sigma = 0.05687722645464956

[screen.rows."halfselect_held1@ss"]
worst = 799.4958668430701
misses = 0
mean = 799.6730378092932
sigma = 0.08333946290209102

[screen.rows."halfselect_duty@ss"]
worst = 0.9990990990772843
misses = 0
mean = 0.9998894572102776
sigma = 0.0002230720893812414
edge = 0.9992202409421338

[screen.rows."write_read_16x2@ss"]
worst = -283.6704123419062
misses = 11
mean = 169.22119646283886
sigma = 265.6000027478415

[violations]
hold_snm0 = -3.0238121891516987
hold_snm1 = -0.45545656899304704
read_held0 = -7.999942191137152
read_held1 = -7.970922821822122
write_t0 = -0.9773433906210581
write_t1 = -0.9833327325416329
halfselect_held1 = -7.970922821952152
halfselect_duty = -0.505134516343474
write_read_16x2 = -1.82666134672525

[nominal]

[nominal.tt]
write0_ns = 0.407751075529065
write0_margin_mv = 413.15242406923835
write0_held_mv = 799.9996491652424
write1_ns = 0.6472241684334819
write1_margin_mv = 422.1242989588103
write1_held_mv = 799.8730164498535
margin_mv = 413.15242406923835
read0_ns = 4.23573100931263
read_held0_mv = 799.9996491767771
read_q0_mv = 54.51751586412232
read_held1_mv = 799.8730163809794
read_q1_mv = 799.9999039797353
halfselect_qb_mv = 77.39650739656679
halfselect_duty_max = 0.9996096799150109
halfselect_held1_mv = 799.8730164298465
snm0_mv = 472.091596923685
snm1_mv = 232.41580524449853
leak_q1_pa = 0.1152220679978555
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 3.73455905091226

[nominal.ss]
write0_ns = 0.719139783496038
write0_margin_mv = 282.666134672525
write0_held_mv = 799.9996575324498
write1_ns = 0.728208468186125
write1_margin_mv = 421.29358328391174
write1_held_mv = 799.7166272021393
margin_mv = 282.666134672525
read0_ns = 30.36626124207116
read_held0_mv = 799.9996575399239
read_q0_mv = 40.28519900885281
read_held1_mv = 799.7166271645686
read_q1_mv = 799.9998872612102
halfselect_qb_mv = 77.16955285603521
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7166272240639
snm0_mv = 459.9902307088079
snm1_mv = 238.8482281614151
leak_q1_pa = 0.052046041087994155
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 7.895524597444037

[nominal.ff]
write0_ns = 0.2563676871941478
write0_margin_mv = 412.75301385308893
write0_held_mv = 799.9996253421979
write1_ns = 0.5907119698335634
write1_margin_mv = 409.8601124070138
write1_held_mv = 799.8295156323293
margin_mv = 409.8601124070138
read0_ns = 2.7436003801477256
read_held0_mv = 799.9996253572106
read_q0_mv = 65.79883317265029
read_held1_mv = 799.8295155530426
read_q1_mv = 799.9999058504463
halfselect_qb_mv = 78.27079412250295
halfselect_duty_max = 0.9988762894645333
halfselect_held1_mv = 799.8295156000629
snm0_mv = 476.89156783040835
snm1_mv = 214.10185751030664
leak_q1_pa = 0.27795235731098433
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.8747703592086981

[nominal.sf]
write0_ns = 0.17485319738300653
write0_margin_mv = 415.05863320714394
write0_held_mv = 799.9942188586448
write1_ns = 0.5245556056783727
write1_margin_mv = 420.7334690838519
write1_held_mv = 799.9688863283628
margin_mv = 415.05863320714394
read0_ns = 13.476462821498089
read_held0_mv = 799.9942191137152
read_q0_mv = 55.13965111557717
read_held1_mv = 799.9688847885895
read_q1_mv = 799.99812832286
halfselect_qb_mv = 77.43907726083299
halfselect_duty_max = 0.9987579677253962
halfselect_held1_mv = 799.9688858973869
snm0_mv = 362.3812189151699
snm1_mv = 198.1876733447834
leak_q1_pa = 0.5548545563976992
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 1.0289266300960482

[nominal.fs]
write0_ns = 1.1328304689470912
write0_margin_mv = 403.8242583645612
write0_held_mv = 799.9999770452173
write1_ns = 0.833363372918356
write1_margin_mv = 397.5240170759338
write1_held_mv = 797.0922824705457
margin_mv = 397.5240170759338
read0_ns = 11.410171075596779
read_held0_mv = 799.9999770454056
read_q0_mv = 32.61544905795253
read_held1_mv = 797.0922821822122
read_q1_mv = 799.9999940296979
halfselect_qb_mv = 101.52428209459468
halfselect_duty_max = 0.9624134516343474
halfselect_held1_mv = 797.0922821952153
snm0_mv = 429.57937312317097
snm1_mv = 105.5456568993047
leak_q1_pa = 0.033762923012936596
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1446982510268944

[fault_snm1_mv]
tt = 193.07361219740432
ss = 214.71560102777082
ff = 160.86517472366847
sf = 195.88656211905348
fs = 40.1556187037645
