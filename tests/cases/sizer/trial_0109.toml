# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 109
batch = 6
seed = 1
tier = 2
area_um2 = 7.0434
width_nm = 6020
height_nm = 1170
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 220
l2 = 335
l3 = 275
l4 = 285
l5 = 195
w3 = 950
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.034131810622
misses = 0
mean = 463.0637753062258
sigma = 9.161597922233339

[screen.rows."hold_snm1@ss"]
worst = 211.80845037361647
misses = 0
mean = 230.5876171857614
sigma = 7.80103728082281

[screen.rows."read_held0@ss"]
worst = 799.999656161247
misses = 0
mean = 799.9997896520616
sigma = 5.757344303172053e-05

[screen.rows."read_held1@ss"]
worst = 799.5131403341333
misses = 0
mean = 799.6739905217761
sigma = 0.07664470274138088

[screen.rows."write_t0@ss"]
worst = 0.8580839774197297
misses = 0
mean = 0.7021590536567525
sigma = 0.07419490285530721

[screen.rows."write_t1@ss"]
worst = 0.8045247180769906
misses = 0
mean = 0.7566655210995599
sigma = 0.022932902356042454

[screen.rows."halfselect_held1@ss"]
worst = 799.5131403964803
misses = 0
mean = 799.6739905651337
sigma = 0.07664470252332234

[screen.rows."halfselect_duty@ss"]
worst = 0.9981801630929112
misses = 0
mean = 0.9990706475606809
sigma = 0.0003157068260406915
edge = 0.9981235270825588

[screen.rows."write_read_16x2@ss"]
worst = 396.00707317299936
misses = 0
mean = 419.2067260601438
sigma = 4.953588401616434
read0_ns_mean = 7.7111252842546465
read0_ns_sigma = 4.583885091545441
edge = 21.46278055889097

[violations]
hold_snm0 = -3.255672202946994
hold_snm1 = -0.5742665890098217
read_held0 = -7.999972338513897
read_held1 = -7.97512542010022
write_t0 = -0.9819830946948042
write_t1 = -0.9834418776446714
halfselect_held1 = -7.975125420141545
halfselect_duty = -0.618489745020866
write_read_16x2 = -2.9747635239143784

[nominal]

[nominal.tt]
write0_ns = 0.4981802162684481
write0_margin_mv = 422.16975291826367
write0_held_mv = 799.999786104568
write1_ns = 0.6488301876314182
write1_margin_mv = 427.4392688277537
write1_held_mv = 799.8622873453836
margin_mv = 422.16975291826367
read0_ns = 3.676897305946298
read_held0_mv = 799.9997861109488
read_q0_mv = 51.325002781155064
read_held1_mv = 799.8622872883958
read_q1_mv = 799.9999598058677
halfselect_qb_mv = 79.86275994346867
halfselect_duty_max = 0.9989803582429886
halfselect_held1_mv = 799.8622873133345
snm0_mv = 477.9516885264002
snm1_mv = 224.02345363874053
leak_q1_pa = 0.03996546745887314
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 1.2952313814367786

[nominal.ss]
write0_ns = 0.6881000429076174
write0_margin_mv = 420.22764062653005
write0_held_mv = 799.9997785419206
write1_ns = 0.7485391221067488
write1_margin_mv = 426.7522777177364
write1_held_mv = 799.7135601004857
margin_mv = 420.22764062653005
read0_ns = 5.743883333195939
read_held0_mv = 799.9997785498031
read_q0_mv = 48.68476672417565
read_held1_mv = 799.7135599737177
read_q1_mv = 799.9999403642603
halfselect_qb_mv = 79.55230978260876
halfselect_duty_max = 0.9990650452673435
halfselect_held1_mv = 799.7135600118155
snm0_mv = 461.90346866792845
snm1_mv = 231.91405533308333
leak_q1_pa = 0.02448783770160265
peer_leak_pa = 0.006589780804366896
leak_ratio_q1 = 3.716032206317868

[nominal.ff]
write0_ns = 0.36917829360953824
write0_margin_mv = 422.4562583642693
write0_held_mv = 799.9997779517232
write1_ns = 0.5987678817880919
write1_margin_mv = 411.7515041367764
write1_held_mv = 799.8121132098479
margin_mv = 411.7515041367764
read0_ns = 2.6234201561074286
read_held0_mv = 799.999777958077
read_q0_mv = 53.76418500096287
read_held1_mv = 799.8121131907053
read_q1_mv = 799.9999692804656
halfselect_qb_mv = 80.89119524891439
halfselect_duty_max = 0.9983313679695129
halfselect_held1_mv = 799.8121132104505
snm0_mv = 485.2674225028555
snm1_mv = 203.70250861726888
leak_q1_pa = 0.07061195095603628
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.22222967769261287

[nominal.sf]
write0_ns = 0.31515080036528786
write0_margin_mv = 422.5424599277077
write0_held_mv = 799.9972337614832
write1_ns = 0.5833835742419495
write1_margin_mv = 426.6967191428135
write1_held_mv = 799.9683184725394
margin_mv = 422.5424599277077
read0_ns = 2.366949002039334
read_held0_mv = 799.9972338513898
read_q0_mv = 46.81899629441655
read_held1_mv = 799.9683179910577
read_q1_mv = 799.9991859096307
halfselect_qb_mv = 79.8458464108071
halfselect_duty_max = 0.9985839491710067
halfselect_held1_mv = 799.9683186249731
snm0_mv = 385.5672202946994
snm1_mv = 197.57801745081295
leak_q1_pa = 0.19033434089888931
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3529574907775934

[nominal.fs]
write0_ns = 0.9008452652597931
write0_margin_mv = 415.60052210265684
write0_held_mv = 799.9999835969288
write1_ns = 0.8279061177664317
write1_margin_mv = 397.47635239143784
write1_held_mv = 797.512543177134
margin_mv = 397.47635239143784
read0_ns = 7.496517338446722
read_held0_mv = 799.9999835972174
read_q0_mv = 48.271857334812815
read_held1_mv = 797.512542010022
read_q1_mv = 799.9999971570345
halfselect_qb_mv = 95.28194207836464
halfselect_duty_max = 0.9737489745020866
halfselect_held1_mv = 797.5125420141545
snm0_mv = 444.7906067570963
snm1_mv = 117.42665890098218
leak_q1_pa = 0.016749649627348373
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.07178455097555422

[fault_snm1_mv]
tt = 163.8630395066199
ss = 193.23308690938686
ff = 123.79791638174119
sf = 191.39926841832136
fs = 31.360860887813
