# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 79
batch = 4
seed = 1
tier = 2
area_um2 = 7.223699999999999
width_nm = 5970
height_nm = 1210
deck = 3
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 260
l3 = 215
l4 = 325
l5 = 195
w3 = 900
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 434.1026529996611
misses = 0
mean = 453.103052889771
sigma = 8.399437027180017

[screen.rows."hold_snm1@ss"]
worst = 226.50121194084957
misses = 0
mean = 244.93780081936768
sigma = 6.882116673453892

[screen.rows."read_held0@ss"]
worst = 799.9995959031949
misses = 0
mean = 799.9997461573413
sigma = 6.70304354947947e-05

[screen.rows."read_held1@ss"]
worst = 799.6289618980607
misses = 0
mean = 799.7462038313295
sigma = 0.0561839481495088

[screen.rows."write_t0@ss"]
worst = 0.8776504288904317
misses = 0
mean = 0.6827094916648948
sigma = 0.0902066267547941

[screen.rows."write_t1@ss"]
worst = 0.8143790479148549
misses = 0
mean = 0.7649031994865739
sigma = 0.024696585765022063

[screen.rows."halfselect_held1@ss"]
worst = 799.6289619393986
misses = 0
mean = 799.746203859776
sigma = 0.056183947174870456

[screen.rows."halfselect_duty@ss"]
worst = 0.9989550672471523
misses = 0
mean = 0.9995570228978371
sigma = 0.00024316233007421132
edge = 0.9988275359076144

[screen.rows."write_read_16x2@ss"]
worst = 415.7554870300538
misses = 0
mean = 417.38464372516336
sigma = 0.4700285663674479
read0_ns_mean = 7.538647504302251
read0_ns_sigma = 3.88690613825381
edge = 19.19936591906368

[violations]
hold_snm0 = -3.2077856555929882
hold_snm1 = -0.6745645989269764
read_held0 = -7.999969371946231
read_held1 = -7.978970541496672
write_t0 = -0.9808861653498484
write_t1 = -0.9830996099514167
halfselect_held1 = -7.978970541520898
halfselect_duty = -0.6860742503255601
write_read_16x2 = -2.9782431112678642

[nominal]

[nominal.tt]
write0_ns = 0.4806158029910108
write0_margin_mv = 419.29917884616293
write0_held_mv = 799.9997476981488
write1_ns = 0.6591709082132979
write1_margin_mv = 426.87205615154613
write1_held_mv = 799.8887623741119
margin_mv = 419.29917884616293
read0_ns = 3.8895554601765667
read_held0_mv = 799.99974770666
read_q0_mv = 53.184276880380295
read_held1_mv = 799.8887623383389
read_q1_mv = 799.9999668770345
halfselect_qb_mv = 78.32467532467538
halfselect_duty_max = 0.999562936834991
halfselect_held1_mv = 799.8887623553254
snm0_mv = 462.13766846070564
snm1_mv = 239.0879805769962
leak_q1_pa = 0.07363125881522074
peer_leak_pa = 0.030854117004375237
leak_ratio_q1 = 2.386432215991776

[nominal.ss]
write0_ns = 0.6635006252997133
write0_margin_mv = 417.4770268749865
write0_held_mv = 799.9997335471728
write1_ns = 0.7543585564072544
write1_margin_mv = 426.11100195623743
write1_held_mv = 799.774994890441
margin_mv = 417.4770268749865
read0_ns = 5.8424248179197065
read_held0_mv = 799.9997335562975
read_q0_mv = 49.13210020799422
read_held1_mv = 799.7749947819028
read_q1_mv = 799.9999526149772
halfselect_qb_mv = 78.07493774816615
halfselect_duty_max = 0.9995726486667991
halfselect_held1_mv = 799.7749948090388
snm0_mv = 452.24340328845454
snm1_mv = 246.11914399100812
leak_q1_pa = 0.040775343693810064
peer_leak_pa = 0.0065932502513188496
leak_ratio_q1 = 6.184407104167442

[nominal.ff]
write0_ns = 0.3596679904419293
write0_margin_mv = 419.5543814084071
write0_held_mv = 799.9997420333103
write1_ns = 0.6044278524550464
write1_margin_mv = 411.86530367525444
write1_held_mv = 799.8307038423823
margin_mv = 411.86530367525444
read0_ns = 2.853552905900486
read_held0_mv = 799.9997420416904
read_q0_mv = 57.19837430044253
read_held1_mv = 799.8307038209593
read_q1_mv = 799.9999741753702
halfselect_qb_mv = 79.17757744574725
halfselect_duty_max = 0.9989039087668061
halfselect_held1_mv = 799.8307038341682
snm0_mv = 459.1961255462274
snm1_mv = 216.15634772234466
leak_q1_pa = 0.13655565763186023
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.4297674738023492

[nominal.sf]
write0_ns = 0.2742287632230873
write0_margin_mv = 419.7508029541968
write0_held_mv = 799.996937048348
write1_ns = 0.5880037598579975
write1_margin_mv = 426.0128379170256
write1_held_mv = 799.9732519349885
margin_mv = 419.7508029541968
read0_ns = 2.571076475171452
read_held0_mv = 799.9969371946231
read_q0_mv = 56.632781553282996
read_held1_mv = 799.9732515376544
read_q1_mv = 799.9995073244266
halfselect_qb_mv = 78.38024946229812
halfselect_duty_max = 0.9993729516863823
halfselect_held1_mv = 799.973251840016
snm0_mv = 380.77856555929884
snm1_mv = 220.041184945364
leak_q1_pa = 0.28269000070127454
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5242199138978159

[nominal.fs]
write0_ns = 0.9556917325075798
write0_margin_mv = 412.78264068803975
write0_held_mv = 799.9999796130191
write1_ns = 0.8450195024291673
write1_margin_mv = 397.8243111267864
write1_held_mv = 797.8970541563011
margin_mv = 397.8243111267864
read0_ns = 7.74573403179042
read_held0_mv = 799.9999796132736
read_q0_mv = 41.79124593540681
read_held1_mv = 797.8970541496672
read_q1_mv = 799.9999973214498
halfselect_qb_mv = 89.47305300562635
halfselect_duty_max = 0.9805074250325561
halfselect_held1_mv = 797.8970541520898
snm0_mv = 418.3792262335138
snm1_mv = 127.45645989269764
leak_q1_pa = 0.027414256336668538
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.11749022369060942

[fault_snm1_mv]
tt = 174.8084963556774
ss = 204.18987344909993
ff = 135.53788342285173
sf = 212.26710523092876
fs = 43.905422590809486
