# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 149
batch = 9
seed = 1
tier = 2
area_um2 = 6.10435
width_nm = 5705
height_nm = 1070
deck = 1
place = 0

[point]
left_type = "nfet_01v8_lvt"
w_left = 770
l1 = 185
l2 = 165
l3 = 285
l4 = 160
l5 = 200
w3 = 470
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 436.662331216365
misses = 0
mean = 456.59593441087674
sigma = 10.170619303224258

[screen.rows."hold_snm1@ss"]
worst = 207.6361591053238
misses = 0
mean = 219.08982546485265
sigma = 6.736508781072938

[screen.rows."read_held0@ss"]
worst = 799.9995279099782
misses = 0
mean = 799.9996906703159
sigma = 8.002170856868196e-05

[screen.rows."read_held1@ss"]
worst = 799.207408075087
misses = 0
mean = 799.5247598876447
sigma = 0.12389098501962527

[screen.rows."write_t0@ss"]
worst = 0.5412119377318323
misses = 0
mean = 0.44266409543177804
sigma = 0.04512779484258211

[screen.rows."write_t1@ss"]
worst = 0.7987581386822455
misses = 0
mean = 0.7291462355717707
sigma = 0.026330478825354574

[screen.rows."halfselect_held1@ss"]
worst = 799.2074082894497
misses = 0
mean = 799.5247601397195
sigma = 0.12389098769997686

[screen.rows."halfselect_duty@ss"]
worst = 0.9984742132946849
misses = 0
mean = 0.9990889393181229
sigma = 0.00030233032509379
edge = 0.9981819483428416

[screen.rows."write_read_16x2@ss"]
worst = 414.36461910511554
misses = 0
mean = 414.617404886528
sigma = 0.11431991267995323
read0_ns_mean = 3.827914086143019
read0_ns_sigma = 2.5751961148268636
edge = 11.55350243062361

[violations]
hold_snm0 = -2.9396886260305344
hold_snm1 = -0.5315950469362611
read_held0 = -7.999912847731771
read_held1 = -7.968026683392229
write_t0 = -0.9890896474298468
write_t1 = -0.9840895607789932
halfselect_held1 = -7.968026684339001
halfselect_duty = -0.6125722145140167
write_read_16x2 = -2.964496205396957

[nominal]

[nominal.tt]
write0_ns = 0.26312094227096416
write0_margin_mv = 415.4343025679266
write0_held_mv = 799.9995125791378
write1_ns = 0.6105976649364919
write1_margin_mv = 425.229651990253
write1_held_mv = 799.8514074354816
margin_mv = 415.4343025679266
read0_ns = 1.5375933047290147
read_held0_mv = 799.9995126018022
read_q0_mv = 63.52419913640378
read_held1_mv = 799.8514070237419
read_q1_mv = 799.9994877531508
halfselect_qb_mv = 103.42997591683697
halfselect_duty_max = 0.9983319425955415
halfselect_held1_mv = 799.8514074923852
snm0_mv = 467.43750484472184
snm1_mv = 211.40870162976884
leak_q1_pa = 0.4216668853966785
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 13.665558294982297

[nominal.ss]
write0_ns = 0.42983976228700627
write0_margin_mv = 414.6291340735843
write0_held_mv = 799.9997120234177
write1_ns = 0.7303400350305793
write1_margin_mv = 424.6151088209873
write1_held_mv = 799.5343087418263
margin_mv = 414.6291340735843
read0_ns = 2.7046303209831564
read_held0_mv = 799.9997120327491
read_q0_mv = 46.72765913457116
read_held1_mv = 799.5343082082615
read_q1_mv = 799.9997276970997
halfselect_qb_mv = 98.15002279981768
halfselect_duty_max = 0.9991508144885302
halfselect_held1_mv = 799.5343084470152
snm0_mv = 458.23240523207073
snm1_mv = 219.04257667850462
leak_q1_pa = 0.10253240909827818
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 15.554442588667794

[nominal.ff]
write0_ns = 0.15417954233676312
write0_margin_mv = 414.1079232881379
write0_held_mv = 799.998910038302
write1_ns = 0.5296187057260795
write1_margin_mv = 410.1103540994039
write1_held_mv = 799.8454364810126
margin_mv = 410.1103540994039
read0_ns = 1.0481693874728109
read_held0_mv = 799.9989101129775
read_q0_mv = 83.81320127923777
read_held1_mv = 799.8454358932156
read_q1_mv = 799.9989756013597
halfselect_qb_mv = 112.38714074747254
halfselect_duty_max = 0.9973371168598533
halfselect_held1_mv = 799.845436922801
snm0_mv = 472.7185754366016
snm1_mv = 201.14182455702266
leak_q1_pa = 1.7479219704659779
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 5.501021819168248

[nominal.sf]
write0_ns = 0.13108344828847152
write0_margin_mv = 413.8164767532539
write0_held_mv = 799.9912846941871
write1_ns = 0.5160203792887899
write1_margin_mv = 424.3891336482436
write1_held_mv = 799.9622582196738
margin_mv = 413.8164767532539
read0_ns = 0.9381197973540054
read_held0_mv = 799.9912847731771
read_q0_mv = 24.508748035268464
read_held1_mv = 799.9622521078272
read_q1_mv = 799.986969893927
halfselect_qb_mv = 103.82845811703046
halfselect_duty_max = 0.9878092436119914
halfselect_held1_mv = 799.9622659513784
snm0_mv = 353.9688626030534
snm1_mv = 162.33754126082073
leak_q1_pa = 2.5919412602828302
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.8065161502218405

[nominal.fs]
write0_ns = 0.5455176285076604
write0_margin_mv = 411.6385960342905
write0_held_mv = 799.9999726758076
write1_ns = 0.7955219610503406
write1_margin_mv = 396.4496205396957
write1_held_mv = 796.802672483629
margin_mv = 396.4496205396957
read0_ns = 3.261627902429538
read_held0_mv = 799.9999726764661
read_q0_mv = 52.25849639056194
read_held1_mv = 796.8026683392229
read_q1_mv = 799.9999758358327
halfselect_qb_mv = 121.14143524207431
halfselect_duty_max = 0.9731572214514017
halfselect_held1_mv = 796.8026684339001
snm0_mv = 449.4684392821602
snm1_mv = 113.15950469362612
leak_q1_pa = 0.08148759617441251
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.3492338762599672

[fault_snm1_mv]
tt = 121.73703266178416
ss = 125.25691095523581
ff = 112.39947493984955
sf = 154.93424558069492
fs = 6.563489691931188e-07
