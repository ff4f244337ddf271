# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 273
batch = 17
seed = 1
tier = 2
area_um2 = 5.291150000000001
width_nm = 4945
height_nm = 1070
deck = 0
place = 1

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 210
l2 = 275
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 990

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.07671774515603
misses = 0
mean = 461.2850656910751
sigma = 10.546372364660083

[screen.rows."hold_snm1@ss"]
worst = 205.07294166616668
misses = 0
mean = 234.64409184935965
sigma = 10.817611905379955

[screen.rows."read_held0@ss"]
worst = 799.9998023375184
misses = 0
mean = 799.9998908246494
sigma = 3.471050146958449e-05

[screen.rows."read_held1@ss"]
worst = 798.8748048861144
misses = 0
mean = 799.3074917794287
sigma = 0.20014314435457584

[screen.rows."write_t0@ss"]
worst = 0.7910886824028722
misses = 0
mean = 0.6037129828239064
sigma = 0.08415377233901439

[screen.rows."write_t1@ss"]
worst = 0.8120559687852449
misses = 0
mean = 0.7490123118677001
sigma = 0.0280667472049234

[screen.rows."halfselect_held1@ss"]
worst = 798.8748049402983
misses = 0
mean = 799.3074918113024
sigma = 0.20014314278040474

[screen.rows."halfselect_duty@ss"]
worst = 0.9920718809589744
misses = 0
mean = 0.9962119641325747
sigma = 0.0014866645571701602
edge = 0.9917519704610642

[screen.rows."write_read_16x2@ss"]
worst = 415.7104980088219
misses = 0
mean = 416.5997490510719
sigma = 0.42316304307588953
read0_ns_mean = 5.564473266991911
read0_ns_sigma = 1.2570386193289955
edge = 9.335589124978897

[violations]
hold_snm0 = -3.2742250111749973
hold_snm1 = -0.25339720168178614
read_held0 = -7.999981604240699
read_held1 = -7.947765253662066
write_t0 = -0.9843047578169499
write_t1 = -0.9838522274899699
halfselect_held1 = -7.947765167720707
halfselect_duty = -0.13187107345461802
write_read_16x2 = -2.959093511094668

[nominal]

[nominal.tt]
write0_ns = 0.39934570219220333
write0_margin_mv = 418.14896852077226
write0_held_mv = 799.9998795621894
write1_ns = 0.6373850858319372
write1_margin_mv = 425.2379925066254
write1_held_mv = 799.7431409462081
margin_mv = 418.14896852077226
read0_ns = 3.2313165897564033
read_held0_mv = 799.9998795667959
read_q0_mv = 59.098028053243965
read_held1_mv = 799.743140947924
read_q1_mv = 799.9999407924938
halfselect_qb_mv = 82.06422295257903
halfselect_duty_max = 0.9975908445194364
halfselect_held1_mv = 799.743140980726
snm0_mv = 465.02277119596835
snm1_mv = 215.20548984234287
leak_q1_pa = 0.09888314125849895
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 3.204984397402378

[nominal.ss]
write0_ns = 0.5862103264431422
write0_margin_mv = 416.61078144065635
write0_held_mv = 799.9998843950289
write1_ns = 0.738593940029304
write1_margin_mv = 424.7123785913116
write1_held_mv = 799.4136961742711
margin_mv = 416.61078144065635
read0_ns = 5.081059041942595
read_held0_mv = 799.9998843995808
read_q0_mv = 53.66121497069421
read_held1_mv = 799.4136962664662
read_q1_mv = 799.9999578531495
halfselect_qb_mv = 82.58285457809701
halfselect_duty_max = 0.9972466956824064
halfselect_held1_mv = 799.4136962875093
snm0_mv = 461.4646346865018
snm1_mv = 237.93839081727208
leak_q1_pa = 0.029771324294713963
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 4.516390072205135

[nominal.ff]
write0_ns = 0.26805392126499683
write0_margin_mv = 417.7260490467911
write0_held_mv = 799.9998618935732
write1_ns = 0.585455260615106
write1_margin_mv = 409.56920119201266
write1_held_mv = 799.7136842207775
margin_mv = 409.56920119201266
read0_ns = 2.1636805304603968
read_held0_mv = 799.9998618989454
read_q0_mv = 64.3505595955926
read_held1_mv = 799.7136841421333
read_q1_mv = 799.9998861409836
halfselect_qb_mv = 83.52424674870089
halfselect_duty_max = 0.9964582687243819
halfselect_held1_mv = 799.7136842019207
snm0_mv = 463.7937419069758
snm1_mv = 182.259015505044
leak_q1_pa = 0.444734526983126
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 1.3996740652579225

[nominal.sf]
write0_ns = 0.22520687042942278
write0_margin_mv = 417.9744575809404
write0_held_mv = 799.9981603703296
write1_ns = 0.5677032984191186
write1_margin_mv = 424.33627748377654
write1_held_mv = 799.9482478957069
margin_mv = 417.9744575809404
read0_ns = 1.5432977034714384
read_held0_mv = 799.99816042407
read_q0_mv = 44.96234153954707
read_held1_mv = 799.9482467633155
read_q1_mv = 799.9979600473429
halfselect_qb_mv = 81.35344668694137
halfselect_duty_max = 0.9984213504940271
halfselect_held1_mv = 799.9482480277422
snm0_mv = 401.7952063289442
snm1_mv = 201.34676812888398
leak_q1_pa = 0.6952390052550328
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 1.2892501700416645

[nominal.fs]
write0_ns = 0.7847621091525046
write0_margin_mv = 410.46680127520546
write0_held_mv = 799.9999915117486
write1_ns = 0.8073886255015026
write1_margin_mv = 395.9093511094668
write1_held_mv = 794.77651562672
margin_mv = 395.9093511094668
read0_ns = 7.635334083523134
read_held0_mv = 799.9999915119688
read_q0_mv = 53.277329352375446
read_held1_mv = 794.7765253662066
read_q1_mv = 799.9999973282435
halfselect_qb_mv = 220.6299212598427
halfselect_duty_max = 0.9250871073454618
halfselect_held1_mv = 794.7765167720707
snm0_mv = 387.42250111749973
snm1_mv = 85.33972016817862
leak_q1_pa = 0.02517595972066465
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.10789737843037933

[fault_snm1_mv]
tt = 177.32636947907366
ss = 207.6061921825871
ff = 141.3201610959266
sf = 198.58999793817057
fs = 33.43930329479042
