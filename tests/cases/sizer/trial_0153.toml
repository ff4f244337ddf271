# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 153
batch = 9
seed = 1
tier = 2
area_um2 = 6.2496
width_nm = 5040
height_nm = 1240
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 430
l1 = 280
l2 = 310
l3 = 215
l4 = 340
l5 = 195
w3 = 590
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 448.6454034651422
misses = 0
mean = 467.0572883354215
sigma = 9.314894452419258

[screen.rows."hold_snm1@ss"]
worst = 207.20469643139828
misses = 0
mean = 232.8465579053135
sigma = 9.780377068842656

[screen.rows."read_held0@ss"]
worst = 799.9997843517871
misses = 0
mean = 799.9998806370565
sigma = 3.721046089523522e-05

[screen.rows."read_held1@ss"]
worst = 799.108084471997
misses = 0
mean = 799.4474805033516
sigma = 0.157965485721636

[screen.rows."write_t0@ss"]
worst = 1.0448529972926064
misses = 0
mean = 0.7349545051965992
sigma = 0.1423158877165155

[screen.rows."write_t1@ss"]
worst = 0.8647357675885559
misses = 0
mean = 0.7961624295999279
sigma = 0.03873391543691112

[screen.rows."halfselect_held1@ss"]
worst = 799.1080845860408
misses = 0
mean = 799.4474805703743
sigma = 0.15796548244903771

[screen.rows."halfselect_duty@ss"]
worst = 0.9911467116326094
misses = 0
mean = 0.9952253295729557
sigma = 0.0014692793001864959
edge = 0.9908174916723962

[screen.rows."write_read_16x2@ss"]
worst = 415.6730263788905
misses = 0
mean = 416.49975557756665
sigma = 0.4101180790696495
read0_ns_mean = 7.147146704444425
read0_ns_sigma = 1.2820512018649501
edge = 10.993300310039276

[violations]
hold_snm0 = -3.3902321588290834
hold_snm1 = -0.42571073431479517
read_held0 = -7.999981847982284
read_held1 = -7.965708224391077
write_t0 = -0.9808556561454574
write_t1 = -0.9828625242933623
halfselect_held1 = -7.9657082018263035
halfselect_duty = -0.4333370616137977
write_read_16x2 = -2.9622323349646313

[nominal]

[nominal.tt]
write0_ns = 0.45598456733309156
write0_margin_mv = 418.17116614799875
write0_held_mv = 799.9998663125822
write1_ns = 0.6633434839521755
write1_margin_mv = 426.27159224731435
write1_held_mv = 799.7987806485638
margin_mv = 418.17116614799875
read0_ns = 4.123368135090047
read_held0_mv = 799.9998663175885
read_q0_mv = 58.484813634241654
read_held1_mv = 799.7987805830744
read_q1_mv = 799.9999108127226
halfselect_qb_mv = 77.49156681099593
halfselect_duty_max = 0.9980353629216552
halfselect_held1_mv = 799.7987806269696
snm0_mv = 472.0606339643434
snm1_mv = 222.87831239324825
leak_q1_pa = 0.13709424762954614
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 4.4434766031317645

[nominal.ss]
write0_ns = 0.6973778195146707
write0_margin_mv = 416.51574300938455
write0_held_mv = 799.9998734886248
write1_ns = 0.7746186897492038
write1_margin_mv = 425.8198294049254
write1_held_mv = 799.5312028172526
margin_mv = 416.51574300938455
read0_ns = 6.789863236540043
read_held0_mv = 799.9998734932285
read_q0_mv = 50.70826624145755
read_held1_mv = 799.5312027701796
read_q1_mv = 799.9998966047124
halfselect_qb_mv = 78.44386508065837
halfselect_duty_max = 0.995989304035902
halfselect_held1_mv = 799.531202823952
snm0_mv = 466.6682459370706
snm1_mv = 235.46635015578323
leak_q1_pa = 0.05551149682070031
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 8.418889560313076

[nominal.ff]
write0_ns = 0.3159423690804033
write0_margin_mv = 417.76725159837446
write0_held_mv = 799.9998473818366
write1_ns = 0.6019173484039726
write1_margin_mv = 410.40886005603716
write1_held_mv = 799.7778519091672
margin_mv = 410.40886005603716
read0_ns = 2.6910427959124377
read_held0_mv = 799.9998473883148
read_q0_mv = 66.70494398926085
read_held1_mv = 799.7778518517316
read_q1_mv = 799.999907067377
halfselect_qb_mv = 78.18503247612654
halfselect_duty_max = 0.9974861107766628
halfselect_held1_mv = 799.7778518957139
snm0_mv = 470.8746443415055
snm1_mv = 198.5005097714206
leak_q1_pa = 0.3774271612475358
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 1.1878305120313375

[nominal.sf]
write0_ns = 0.25518944467444094
write0_margin_mv = 418.07749081398407
write0_held_mv = 799.9981846970242
write1_ns = 0.5882504905094379
write1_margin_mv = 425.12986756626026
write1_held_mv = 799.9542397451008
margin_mv = 418.07749081398407
read0_ns = 1.9489061101448044
read_held0_mv = 799.9981847982284
read_q0_mv = 61.149526657944705
read_held1_mv = 799.9542384945593
read_q1_mv = 799.9975300481078
halfselect_qb_mv = 76.96581157980314
halfselect_duty_max = 0.9983481001108885
halfselect_held1_mv = 799.954239841182
snm0_mv = 399.02321588290835
snm1_mv = 198.22894453772085
leak_q1_pa = 0.8873426217978833
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 1.6454950996791962

[nominal.fs]
write0_ns = 0.9572171927271249
write0_margin_mv = 409.41684390154734
write0_held_mv = 799.9999898535028
write1_ns = 0.8568737853318851
write1_margin_mv = 396.22323349646314
write1_held_mv = 796.5708202656216
margin_mv = 396.22323349646314
read0_ns = 9.63397452785236
read_held0_mv = 799.9999898537201
read_q0_mv = 46.52030260439924
read_held1_mv = 796.5708224391077
read_q1_mv = 799.9999959036692
halfselect_qb_mv = 112.97001499250385
halfselect_duty_max = 0.9552337061613798
halfselect_held1_mv = 796.5708201826303
snm0_mv = 405.4355075101738
snm1_mv = 102.57107343147952
leak_q1_pa = 0.030769359499541182
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.13186918245890547

[fault_snm1_mv]
tt = 188.8459875987389
ss = 214.11901620663295
ff = 156.0739995921479
sf = 196.1991439266751
fs = 49.080638140049416
