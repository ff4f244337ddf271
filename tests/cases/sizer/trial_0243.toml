# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 243
batch = 15
seed = 1
tier = 2
area_um2 = 6.32
width_nm = 6320
height_nm = 1000
deck = 0
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 830
l1 = 200
l2 = 230
l3 = 205
l4 = 180
l5 = 195
w3 = 810
w5 = 1180

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.7810625810659
misses = 0
mean = 456.6306573856914
sigma = 8.784010846551292

[screen.rows."hold_snm1@ss"]
worst = 217.49089571204618
misses = 0
mean = 229.11534619243918
sigma = 6.491301001869246

[screen.rows."read_held0@ss"]
worst = 799.9996263520138
misses = 0
mean = 799.9997490007847
sigma = 6.0679983283244337e-05

[screen.rows."read_held1@ss"]
worst = 799.270893654987
misses = 0
mean = 799.547270254579
sigma = 0.10900043232576585

[screen.rows."write_t0@ss"]
worst = 0.4770975778230362
misses = 0
mean = 0.4245961315395938
sigma = 0.024550525152634606

[screen.rows."write_t1@ss"]
worst = 0.7833308835026571
misses = 0
mean = 0.7261409203026071
sigma = 0.02346723077905783

[screen.rows."halfselect_held1@ss"]
worst = 799.2708937457833
misses = 0
mean = 799.547270355985
sigma = 0.10900043273177017

[screen.rows."halfselect_duty@ss"]
worst = 0.9994168244302273
misses = 0
mean = 0.9998121609290441
sigma = 0.0001766373412693651
edge = 0.999282248905236

[screen.rows."write_read_16x2@ss"]
worst = 418.2259791270472
misses = 0
mean = 418.4310199672804
sigma = 0.11674708502720292
read0_ns_mean = 3.1943109897062114
read0_ns_sigma = 1.8916425589485235
edge = 8.869238666551782

[violations]
hold_snm0 = -3.1010639694004523
hold_snm1 = -0.5249459825687082
read_held0 = -7.999952077464668
read_held1 = -7.968024301641921
write_t0 = -0.9897934793259634
write_t1 = -0.984059651748565
halfselect_held1 = -7.9680243019436965
halfselect_duty = -0.605517902359366
write_read_16x2 = -2.9568015864435746

[nominal]

[nominal.tt]
write0_ns = 0.2903726420645718
write0_margin_mv = 419.1481419717298
write0_held_mv = 799.9996951060074
write1_ns = 0.6213749531401476
write1_margin_mv = 428.46612996627164
write1_held_mv = 799.8319394330753
margin_mv = 419.1481419717298
read0_ns = 1.4581557812311416
read_held0_mv = 799.9996951220897
read_q0_mv = 67.12440213384974
read_held1_mv = 799.831939294181
read_q1_mv = 799.9998235333261
halfselect_qb_mv = 94.70503623588279
halfselect_duty_max = 0.999135123565793
halfselect_held1_mv = 799.8319394282827
snm0_mv = 467.62661204900684
snm1_mv = 221.66238499301082
leak_q1_pa = 0.41116914560601625
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 13.325436759476592

[nominal.ss]
write0_ns = 0.41770717951386516
write0_margin_mv = 418.4368284733134
write0_held_mv = 799.9997646597931
write1_ns = 0.7276522665007121
write1_margin_mv = 428.13881532513767
write1_held_mv = 799.5547619325107
margin_mv = 418.4368284733134
read0_ns = 2.3757194905727204
read_held0_mv = 799.9997646694944
read_q0_mv = 54.711821197288685
read_held1_mv = 799.5547619423971
read_q1_mv = 799.9998735172288
halfselect_qb_mv = 91.77600154083211
halfselect_duty_max = 0.9998360648751259
halfselect_held1_mv = 799.5547620400072
snm0_mv = 458.03068777125986
snm1_mv = 228.94088039086643
leak_q1_pa = 0.10971410412119464
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 16.643651315789473

[nominal.ff]
write0_ns = 0.19963564503769327
write0_margin_mv = 417.93688836338805
write0_held_mv = 799.9995358962947
write1_ns = 0.5583706628067802
write1_margin_mv = 410.53851128748244
write1_held_mv = 799.8191715878963
margin_mv = 410.53851128748244
read0_ns = 1.0785595692314587
read_held0_mv = 799.9995359246554
read_q0_mv = 78.72071645550321
read_held1_mv = 799.8191714286166
read_q1_mv = 799.9997276640386
halfselect_qb_mv = 99.48655824575414
halfselect_duty_max = 0.9984807502478361
halfselect_held1_mv = 799.819171637895
snm0_mv = 471.1968381908683
snm1_mv = 206.73562975524842
leak_q1_pa = 1.5550859211455048
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 4.894185859236592

[nominal.sf]
write0_ns = 0.17165245040853172
write0_margin_mv = 417.40161187030554
write0_held_mv = 799.9952076921287
write1_ns = 0.5398241724117412
write1_margin_mv = 428.1379528912952
write1_held_mv = 799.9650775599439
margin_mv = 417.40161187030554
read0_ns = 1.0404486122170482
read_held0_mv = 799.9952077464668
read_q0_mv = 27.68879254044916
read_held1_mv = 799.9650752636818
read_q1_mv = 799.9962709982696
halfselect_qb_mv = 94.93563371455436
halfselect_duty_max = 0.9965766537934542
halfselect_held1_mv = 799.9650784587762
snm0_mv = 370.1063969400452
snm1_mv = 189.040208516257
leak_q1_pa = 2.264192305867496
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.19873592512379

[nominal.fs]
write0_ns = 0.5103260337018298
write0_margin_mv = 416.49575897555866
write0_held_mv = 799.999980754519
write1_ns = 0.7970174125717477
write1_margin_mv = 395.68015864435745
write1_held_mv = 796.8024301917766
margin_mv = 395.68015864435745
read0_ns = 2.4983175215883477
read_held0_mv = 799.9999807550945
read_q0_mv = 60.170915800033306
read_held1_mv = 796.8024301641921
read_q1_mv = 799.9999901487538
halfselect_qb_mv = 113.42288318541625
halfselect_duty_max = 0.9724517902359366
halfselect_held1_mv = 796.8024301943697
snm0_mv = 428.6480564912232
snm1_mv = 112.49459825687082
leak_q1_pa = 0.08800555770238638
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.37716810277532026

[fault_snm1_mv]
tt = 85.74166745673199
ss = 71.80792670568229
ff = 76.92893211708581
sf = 169.08087048066378
fs = 2.605445182927718e-07
