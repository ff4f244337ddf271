# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 64
batch = 4
seed = 1
tier = 2
area_um2 = 6.318
width_nm = 5265
height_nm = 1200
deck = 0
place = 0
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 335
l3 = 275
l4 = 150
l5 = 195
w3 = 470
w5 = 885

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 433.74488189719517
misses = 0
mean = 456.64286901750023
sigma = 10.58117198958558

[screen.rows."hold_snm1@ss"]
worst = 206.40019616540906
misses = 0
mean = 230.0745045673185
sigma = 8.246583546821718

[screen.rows."read_held0@ss"]
worst = 799.9994115228319
misses = 0
mean = 799.9996787026854
sigma = 0.00010575735012146837

[screen.rows."read_held1@ss"]
worst = 799.1168203722804
misses = 0
mean = 799.4596300831788
sigma = 0.15850925383097675

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.684021944257355
sigma = 19.87628982769976

[screen.rows."write_t1@ss"]
worst = 0.8661983795591652
misses = 0
mean = 0.7814561366239445
sigma = 0.043561751897780346

[screen.rows."halfselect_held1@ss"]
worst = 799.1168205122686
misses = 0
mean = 799.459630146471
sigma = 0.15850925624940948

[screen.rows."halfselect_duty@ss"]
worst = 0.999040306545794
misses = 0
mean = 0.9997828387422487
sigma = 0.0002792257537736346
edge = 0.9989451614809278

[screen.rows."write_read_16x2@ss"]
worst = 65.95677017014539
misses = 1
mean = 397.0639872752292
sigma = 76.26265778128916

[violations]
hold_snm0 = -2.838721134239999
hold_snm1 = -0.47962514272952217
read_held0 = -7.99986435716017
read_held1 = -7.963646730092753
write_t0 = -0.9844981438362898
write_t1 = -0.9828700773940017
halfselect_held1 = -7.963646730583928
halfselect_duty = -0.5799247296005483
write_read_16x2 = -2.9829037550307023

[nominal]

[nominal.tt]
write0_ns = 0.42913468212280215
write0_margin_mv = 420.3870173069193
write0_held_mv = 799.9993203152069
write1_ns = 0.6286059595391293
write1_margin_mv = 422.80078083532123
write1_held_mv = 799.8687772865596
margin_mv = 420.3870173069193
read0_ns = 3.694396647941275
read_held0_mv = 799.9993203372786
read_q0_mv = 53.78165561941618
read_held1_mv = 799.8687772113198
read_q1_mv = 799.9999202366306
halfselect_qb_mv = 110.220308032049
halfselect_duty_max = 0.9991049291566014
halfselect_held1_mv = 799.8687772967636
snm0_mv = 458.0589512819126
snm1_mv = 228.7339646233467
leak_q1_pa = 0.07354537714509418
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.3836068612430776

[nominal.ss]
write0_ns = 0.6122725226478085
write0_margin_mv = 418.6335985416722
write0_held_mv = 799.9996591981381
write1_ns = 0.7614003735364037
write1_margin_mv = 421.8268697618246
write1_held_mv = 799.5439281841191
margin_mv = 418.6335985416722
read0_ns = 5.860534296824582
read_held0_mv = 799.9996592085923
read_q0_mv = 48.99859193184323
read_held1_mv = 799.543927459023
read_q1_mv = 799.9999042305967
halfselect_qb_mv = 102.623985572588
halfselect_duty_max = 0.9998356336727738
halfselect_held1_mv = 799.543927551091
snm0_mv = 455.1350515344461
snm1_mv = 231.99998591554728
leak_q1_pa = 0.04084627929823984
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 6.1964905720315375

[nominal.ff]
write0_ns = 0.30052645546002843
write0_margin_mv = 420.53675811684354
write0_held_mv = 799.9979107513572
write1_ns = 0.550736825570155
write1_margin_mv = 410.6961024916572
write1_held_mv = 799.8534201358282
margin_mv = 410.6961024916572
read0_ns = 2.6980461798482054
read_held0_mv = 799.9979108195374
read_q0_mv = 58.45506843976434
read_held1_mv = 799.8534200935331
read_q1_mv = 799.9999279566258
halfselect_qb_mv = 123.43767742822261
halfselect_duty_max = 0.9988528387621045
halfselect_held1_mv = 799.8534201783696
snm0_mv = 453.51150053035263
snm1_mv = 220.56858790390407
leak_q1_pa = 0.13669669054412484
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.43021118527926494

[nominal.sf]
write0_ns = 0.2555618195038125
write0_margin_mv = 421.2323289384066
write0_held_mv = 799.9864352860601
write1_ns = 0.5443226072108729
write1_margin_mv = 421.62739494906623
write1_held_mv = 799.9788643879655
margin_mv = 421.2323289384066
read0_ns = 2.245625069668506
read_held0_mv = 799.986435716017
read_q0_mv = 47.090558392378256
read_held1_mv = 799.9788639408855
read_q1_mv = 799.9986942165161
halfselect_qb_mv = 110.70781233328431
halfselect_duty_max = 0.9961125077679753
halfselect_held1_mv = 799.978865540286
snm0_mv = 343.8721134239999
snm1_mv = 202.65744222864768
leak_q1_pa = 0.2825001969120077
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5238679420352805

[nominal.fs]
write0_ns = 0.775092808185514
write0_margin_mv = 413.4937318829589
write0_held_mv = 799.9999655189706
write1_ns = 0.8564961302999166
write1_margin_mv = 398.2903755030702
write1_held_mv = 796.3646713501131
margin_mv = 398.2903755030702
read0_ns = 6.940249609110921
read_held0_mv = 799.9999655195443
read_q0_mv = 45.52142764508069
read_held1_mv = 796.3646730092753
read_q1_mv = 799.9999937348595
halfselect_qb_mv = 133.07235188509884
halfselect_duty_max = 0.9698924729600549
halfselect_held1_mv = 796.3646730583928
snm0_mv = 431.97024407446065
snm1_mv = 107.96251427295222
leak_q1_pa = 0.02927046354860713
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.12544485205285952

[fault_snm1_mv]
tt = 131.92523063709072
ss = 141.29531207598228
ff = 120.58644487470495
sf = 192.93104971300343
fs = 4.3129120962378003e-07
