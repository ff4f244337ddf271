# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 288
batch = 18
seed = 1
tier = 2
area_um2 = 5.555
width_nm = 5500
height_nm = 1010
deck = 0
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 250
l3 = 200
l4 = 215
l5 = 200
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 430.09813103138015
misses = 0
mean = 447.98455417004016
sigma = 8.940278561193185

[screen.rows."hold_snm1@ss"]
worst = 218.63606143957688
misses = 0
mean = 244.45153123035814
sigma = 9.430137379395727

[screen.rows."read_held0@ss"]
worst = 799.9996855185207
misses = 0
mean = 799.9998177013067
sigma = 5.461632034507445e-05

[screen.rows."read_held1@ss"]
worst = 799.217371239107
misses = 0
mean = 799.4982205612956
sigma = 0.13196318313553937

[screen.rows."write_t0@ss"]
worst = 0.857765912469235
misses = 0
mean = 0.6644758842055675
sigma = 0.088624876680577

[screen.rows."write_t1@ss"]
worst = 0.7808448129292316
misses = 0
mean = 0.7355960691781084
sigma = 0.024168208982262917

[screen.rows."halfselect_held1@ss"]
worst = 799.2173712709473
misses = 0
mean = 799.4982205802977
sigma = 0.13196318256762105

[screen.rows."halfselect_duty@ss"]
worst = 0.9996610162779689
misses = 0
mean = 0.9999779087956995
sigma = 7.795117583795489e-05
edge = 0.9997440552681857

[screen.rows."write_read_16x2@ss"]
worst = 322.3498754750334
misses = 0
mean = 413.2775006126354
sigma = 19.37122417066216
read0_ns_mean = 7.713924794309713
read0_ns_sigma = 5.315472084716152
edge = 23.660341048458168

[violations]
hold_snm0 = -3.1439530782615295
hold_snm1 = -0.5353954296856449
read_held0 = -7.999963932680393
read_held1 = -7.968651519617112
write_t0 = -0.9815517806709438
write_t1 = -0.9839927260185874
halfselect_held1 = -7.968651519634661
halfselect_duty = -0.604926372826099
write_read_16x2 = -2.967055137986611

[nominal]

[nominal.tt]
write0_ns = 0.4518942430446238
write0_margin_mv = 418.94077398390243
write0_held_mv = 799.999764536294
write1_ns = 0.6302313489581053
write1_margin_mv = 425.67663079954707
write1_held_mv = 799.8308178719012
margin_mv = 418.94077398390243
read0_ns = 3.445768226141581
read_held0_mv = 799.9997645430635
read_q0_mv = 49.529683818757505
read_held1_mv = 799.8308178834661
read_q1_mv = 799.999986663254
halfselect_qb_mv = 86.33076781693708
halfselect_duty_max = 0.9996417481452227
halfselect_held1_mv = 799.8308178923862
snm0_mv = 444.0000004217757
snm1_mv = 238.35343853834704
leak_q1_pa = 0.02696568854896904
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.8739154095148106

[nominal.ss]
write0_ns = 0.642384172013994
write0_margin_mv = 417.2440098609218
write0_held_mv = 799.9998073982534
write1_ns = 0.7289409414050283
write1_margin_mv = 424.9691394429058
write1_held_mv = 799.567338606877
margin_mv = 417.2440098609218
read0_ns = 5.429524867000211
read_held0_mv = 799.9998074049831
read_q0_mv = 47.23666376977487
read_held1_mv = 799.5673391254553
read_q1_mv = 799.9999731676085
halfselect_qb_mv = 84.99934344908088
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5673391439393
snm0_mv = 447.83964277464986
snm1_mv = 246.94966527205648
leak_q1_pa = 0.017874637560724424
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.7116306558742695

[nominal.ff]
write0_ns = 0.3273733151843725
write0_margin_mv = 418.966207903993
write0_held_mv = 799.9996912693479
write1_ns = 0.582642258148951
write1_margin_mv = 410.3331862084496
write1_held_mv = 799.8119991270729
margin_mv = 410.3331862084496
read0_ns = 2.374199635652701
read_held0_mv = 799.99969127761
read_q0_mv = 52.29800218811498
read_held1_mv = 799.8119991203068
read_q1_mv = 799.9999921241947
halfselect_qb_mv = 88.87303420765662
halfselect_duty_max = 0.9990071086212993
halfselect_held1_mv = 799.8119991254395
snm0_mv = 434.11769238136867
snm1_mv = 217.36979089214591
leak_q1_pa = 0.04375584694816393
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.13770819691052696

[nominal.sf]
write0_ns = 0.2540123992406791
write0_margin_mv = 419.1178754391875
write0_held_mv = 799.9963931854334
write1_ns = 0.5609156166707407
write1_margin_mv = 425.02844523217766
write1_held_mv = 799.9662879761539
margin_mv = 419.1178754391875
read0_ns = 1.9587387824574165
read_held0_mv = 799.9963932680392
read_q0_mv = 38.52862466253221
read_held1_mv = 799.9662877294279
read_q1_mv = 799.9996324564717
halfselect_qb_mv = 86.35806665640992
halfselect_duty_max = 0.9992843996733427
halfselect_held1_mv = 799.9662880130576
snm0_mv = 374.39530782615293
snm1_mv = 223.73455074028996
leak_q1_pa = 0.149017342482561
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.276337536706997

[nominal.fs]
write0_ns = 0.9224109664528104
write0_margin_mv = 411.9640428027131
write0_held_mv = 799.9999845228828
write1_ns = 0.8003636990706298
write1_margin_mv = 396.70551379866106
write1_held_mv = 796.8651520258983
margin_mv = 396.70551379866106
read0_ns = 8.11983659913706
read_held0_mv = 799.9999845230782
read_q0_mv = 46.38141896505022
read_held1_mv = 796.8651519617113
read_q1_mv = 799.999999113288
halfselect_qb_mv = 107.71345826235101
halfselect_duty_max = 0.9723926372826099
halfselect_held1_mv = 796.8651519634661
snm0_mv = 377.3024859580914
snm1_mv = 113.53954296856449
leak_q1_pa = 0.013186515492786335
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.05651385163026727

[fault_snm1_mv]
tt = 143.52216343405527
ss = 178.82596921954678
ff = 102.56658970130464
sf = 210.5807063059498
fs = 0.18424554644485047
