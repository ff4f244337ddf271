# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 52
batch = 3
seed = 1
tier = 2
area_um2 = 6.794899999999999
width_nm = 5710
height_nm = 1190
deck = 1
place = 0
refused = "tier 3 screen: write_t0@ss: 7 of 24 copies miss; write_read_16x2@ss: 7 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 465
l1 = 200
l2 = 310
l3 = 275
l4 = 315
l5 = 225
w3 = 1190
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 429.1041047247344
misses = 0
mean = 449.11791792979386
sigma = 10.314222379352351

[screen.rows."hold_snm1@ss"]
worst = 219.33925998055466
misses = 0
mean = 244.3453719843011
sigma = 12.45995561517657

[screen.rows."read_held0@ss"]
worst = 799.9996402374647
misses = 0
mean = 799.9997989752412
sigma = 6.316149566444893e-05

[screen.rows."read_held1@ss"]
worst = 799.1283571243248
misses = 0
mean = 799.4528341122603
sigma = 0.15436271116588896

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 7
mean = 29.167763812893778
sigma = 45.11906765302818

[screen.rows."write_t1@ss"]
worst = 0.8925215573734704
misses = 0
mean = 0.7909839125916646
sigma = 0.053199011742101954

[screen.rows."halfselect_held1@ss"]
worst = 799.1283571591423
misses = 0
mean = 799.4528341341634
sigma = 0.15436271169575247

[screen.rows."halfselect_duty@ss"]
worst = 0.9912170637398958
misses = 0
mean = 0.9955695847359797
sigma = 0.0015264615034407878
edge = 0.9909902002256573

[screen.rows."write_read_16x2@ss"]
worst = -309.23889418198013
misses = 7
mean = 167.7425394276512
sigma = 259.9534135980757

[violations]
hold_snm0 = -3.028178091410343
hold_snm1 = -0.8853391850968896
read_held0 = -7.999967989727635
read_held1 = -7.978578965428843
write_t0 = -0.9788827602746463
write_t1 = -0.982200898733457
halfselect_held1 = -7.978578965437736
halfselect_duty = -0.725699520617723
write_read_16x2 = -2.0987001679991955

[nominal]

[nominal.tt]
write0_ns = 0.5164961379817932
write0_margin_mv = 420.39154627766027
write0_held_mv = 799.9997779745499
write1_ns = 0.6760940918362763
write1_margin_mv = 429.93072550017195
write1_held_mv = 799.8121823700293
margin_mv = 420.39154627766027
read0_ns = 4.075283420437032
read_held0_mv = 799.9997779850742
read_q0_mv = 59.04390318331232
read_held1_mv = 799.8121823449544
read_q1_mv = 799.999967930519
halfselect_qb_mv = 78.36959306048792
halfselect_duty_max = 0.9981776010245085
halfselect_held1_mv = 799.8121823639668
snm0_mv = 462.08833637671665
snm1_mv = 237.58363009562223
leak_q1_pa = 0.03333559863942476
peer_leak_pa = 0.03085606856828571
leak_ratio_q1 = 1.0803579388492655

[nominal.ss]
write0_ns = 0.787725666436458
write0_margin_mv = 309.87001679991954
write0_held_mv = 799.999787361283
write1_ns = 0.7829436814858042
write1_margin_mv = 429.905462856771
write1_held_mv = 799.5345082281375
margin_mv = 309.87001679991954
read0_ns = 29.59185888784988
read_held0_mv = 799.9997873719326
read_q0_mv = 55.15174982809142
read_held1_mv = 799.5345083698278
read_q1_mv = 799.9999774644895
halfselect_qb_mv = 79.22996857816187
halfselect_duty_max = 0.9959982205182314
halfselect_held1_mv = 799.5345083820722
snm0_mv = 447.858795482766
snm1_mv = 246.6027462188962
leak_q1_pa = 0.011460724340967314
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 1.7385941514568881

[nominal.ff]
write0_ns = 0.3627451229586143
write0_margin_mv = 420.1542419606133
write0_held_mv = 799.9997454433322
write1_ns = 0.611575712429925
write1_margin_mv = 410.8390318995259
write1_held_mv = 799.8247712021516
margin_mv = 410.8390318995259
read0_ns = 2.580463582196529
read_held0_mv = 799.9997454544539
read_q0_mv = 62.99934294659923
read_held1_mv = 799.8247711775539
read_q1_mv = 799.9999260297654
halfselect_qb_mv = 78.76621001735687
halfselect_duty_max = 0.9986639516428113
halfselect_held1_mv = 799.8247712211901
snm0_mv = 475.5553647339647
snm1_mv = 224.43677580720325
leak_q1_pa = 0.16350487987714754
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.5145819689770478

[nominal.sf]
write0_ns = 0.30961303090499825
write0_margin_mv = 420.42426359928936
write0_held_mv = 799.9967987729522
write1_ns = 0.5923391547776333
write1_margin_mv = 429.36411299726416
write1_held_mv = 799.9554583033888
margin_mv = 420.42426359928936
read0_ns = 5.9086585186510945
read_held0_mv = 799.9967989727635
read_q0_mv = 56.4578773228692
read_held1_mv = 799.9554578764511
read_q1_mv = 799.998759772559
halfselect_qb_mv = 77.98201986839751
halfselect_duty_max = 0.9977989252656698
halfselect_held1_mv = 799.9554588360563
snm0_mv = 362.8178091410343
snm1_mv = 188.91959382135875
leak_q1_pa = 0.31042731048530187
peer_leak_pa = 0.539258633407147
leak_ratio_q1 = 0.5756557081413018

[nominal.fs]
write0_ns = 1.0558619862676846
write0_margin_mv = 411.74195181967184
write0_held_mv = 799.9999840092468
write1_ns = 0.8899550633271502
write1_margin_mv = 395.2683332184589
write1_held_mv = 797.8578981028339
margin_mv = 395.2683332184589
read0_ns = 10.833563496405787
read_held0_mv = 799.9999840097837
read_q0_mv = 57.43640333448652
read_held1_mv = 797.8578965428843
read_q1_mv = 799.9999984765202
halfselect_qb_mv = 87.58308472553705
halfselect_duty_max = 0.9844699520617723
halfselect_held1_mv = 797.8578965437736
snm0_mv = 431.68890846854157
snm1_mv = 148.53391850968896
leak_q1_pa = 0.009234223226719535
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.03957539212243593

[fault_snm1_mv]
tt = 213.64191061895832
ss = 229.07999767144065
ff = 194.06193500356946
sf = 187.51268845131867
fs = 91.19637342335427
