# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 114
batch = 7
seed = 1
tier = 2
area_um2 = 6.9249
width_nm = 5630
height_nm = 1230
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 305
l2 = 325
l3 = 215
l4 = 335
l5 = 195
w3 = 960
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 427.0557590997942
misses = 0
mean = 450.2208341892168
sigma = 10.017285308753593

[screen.rows."hold_snm1@ss"]
worst = 228.64549373298743
misses = 0
mean = 247.895897757744
sigma = 7.176526415327939

[screen.rows."read_held0@ss"]
worst = 799.999390237567
misses = 0
mean = 799.9996188346821
sigma = 0.00010712533091675037

[screen.rows."read_held1@ss"]
worst = 799.7013861538461
misses = 0
mean = 799.7948756999593
sigma = 0.04450822597499952

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.859179017982065
sigma = 37.06778326243476

[screen.rows."write_t1@ss"]
worst = 0.7778645212808755
misses = 0
mean = 0.7258990637937414
sigma = 0.03168673564533933

[screen.rows."halfselect_held1@ss"]
worst = 799.7013861908919
misses = 0
mean = 799.7948757262908
sigma = 0.044508225880086724

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -210.37738845705732
misses = 4
mean = 306.86716601455436
sigma = 202.32952776447397

[violations]
hold_snm0 = -3.1202893537401173
hold_snm1 = -0.5701866128892121
read_held0 = -7.999953957025651
read_held1 = -7.976877221749099
write_t0 = -0.98390256380859
write_t1 = -0.9839031505885609
halfselect_held1 = -7.976877221781808
halfselect_duty = -0.6172250834703441
write_read_16x2 = -2.983055681222643

[nominal]

[nominal.tt]
write0_ns = 0.4398840934499102
write0_margin_mv = 420.6956872108294
write0_held_mv = 799.9996609672913
write1_ns = 0.6489744221124596
write1_margin_mv = 424.65332867154217
write1_held_mv = 799.9062938316627
margin_mv = 420.6956872108294
read0_ns = 3.791623831406582
read_held0_mv = 799.9996609782016
read_q0_mv = 53.99231867537041
read_held1_mv = 799.9062937980361
read_q1_mv = 799.9999687838522
halfselect_qb_mv = 77.9148338481202
halfselect_duty_max = 0.9999170461669564
halfselect_held1_mv = 799.9062938146834
snm0_mv = 462.87238616809714
snm1_mv = 240.462627888946
leak_q1_pa = 0.07227074841353875
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.342296123464425

[nominal.ss]
write0_ns = 0.6176832608473255
write0_margin_mv = 418.9828173067795
write0_held_mv = 799.9996034670299
write1_ns = 0.7401364489860356
write1_margin_mv = 423.72825430758877
write1_held_mv = 799.817675789496
margin_mv = 418.9828173067795
read0_ns = 14.65838398246919
read_held0_mv = 799.999603479888
read_q0_mv = 49.35790262476308
read_held1_mv = 799.817675713931
read_q1_mv = 799.9999553626521
halfselect_qb_mv = 77.45948064981502
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8176757410318
snm0_mv = 449.5779835856821
snm1_mv = 248.98925292712383
leak_q1_pa = 0.04009271213634147
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.080472244146278

[nominal.ff]
write0_ns = 0.3271685722621793
write0_margin_mv = 420.9401195280996
write0_held_mv = 799.9996761329692
write1_ns = 0.5976582303831321
write1_margin_mv = 411.44168219145627
write1_held_mv = 799.8329472443809
margin_mv = 411.44168219145627
read0_ns = 2.761015100508345
read_held0_mv = 799.9996761430316
read_q0_mv = 58.60449682654409
read_held1_mv = 799.8329472222115
read_q1_mv = 799.9999755472959
halfselect_qb_mv = 78.86604588577185
halfselect_duty_max = 0.9988144217059016
halfselect_held1_mv = 799.8329472347478
snm0_mv = 460.11606324020016
snm1_mv = 212.84181129180385
leak_q1_pa = 0.1339516605275426
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.4215717519498981

[nominal.sf]
write0_ns = 0.26330981898347794
write0_margin_mv = 422.28114135224365
write0_held_mv = 799.9953955288793
write1_ns = 0.5780005679790463
write1_margin_mv = 423.58036250316053
write1_held_mv = 799.977784086215
margin_mv = 422.28114135224365
read0_ns = 6.393817030250645
read_held0_mv = 799.9953957025651
read_q0_mv = 51.567624397706815
read_held1_mv = 799.9777836384004
read_q1_mv = 799.9995450629433
halfselect_qb_mv = 78.07573228107458
halfselect_duty_max = 0.999519407749176
halfselect_held1_mv = 799.9777839184569
snm0_mv = 372.0289353740117
snm1_mv = 221.56820899218
leak_q1_pa = 0.27573798279389994
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5113306724334687

[nominal.fs]
write0_ns = 0.8048718095705034
write0_margin_mv = 414.0459037409521
write0_held_mv = 799.9999738961257
write1_ns = 0.8048424705719555
write1_margin_mv = 398.3055681222643
write1_held_mv = 797.6877221768634
margin_mv = 398.3055681222643
read0_ns = 7.111402620404732
read_held0_mv = 799.9999738965231
read_q0_mv = 45.412635871156404
read_held1_mv = 797.6877221749099
read_q1_mv = 799.9999974030123
halfselect_qb_mv = 92.78355225585388
halfselect_duty_max = 0.9736225083470345
halfselect_held1_mv = 797.6877221781808
snm0_mv = 419.1750277269096
snm1_mv = 117.01866128892121
leak_q1_pa = 0.029034500498292815
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.12443358177053324

[fault_snm1_mv]
tt = 176.19941192307203
ss = 209.69491106795272
ff = 131.10144401317794
sf = 214.86283010152837
fs = 33.23894475717167
