# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 102
batch = 6
seed = 1
tier = 2
area_um2 = 6.744750000000001
width_nm = 5865
height_nm = 1150
deck = 1
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 680
l1 = 185
l2 = 310
l3 = 275
l4 = 160
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 442.8502238762247
misses = 0
mean = 463.170574548556
sigma = 10.365448463386159

[screen.rows."hold_snm1@ss"]
worst = 199.34147081692657
misses = 0
mean = 211.4789420391807
sigma = 6.5062851315840025

[screen.rows."read_held0@ss"]
worst = 799.9996033813376
misses = 0
mean = 799.9997407206965
sigma = 6.961533676614236e-05

[screen.rows."read_held1@ss"]
worst = 799.0210666302517
misses = 0
mean = 799.4305946639676
sigma = 0.1583310115670904

[screen.rows."write_t0@ss"]
worst = 0.45325889240393025
misses = 0
mean = 0.42026593628722736
sigma = 0.0154479263606822

[screen.rows."write_t1@ss"]
worst = 0.8242801416978551
misses = 0
mean = 0.7405340047949588
sigma = 0.029248094862406208

[screen.rows."halfselect_held1@ss"]
worst = 799.0210668435017
misses = 0
mean = 799.4305948798667
sigma = 0.15833101367421204

[screen.rows."halfselect_duty@ss"]
worst = 0.9957081535831094
misses = 0
mean = 0.9972048054138819
sigma = 0.0005751200024936583
edge = 0.9954794454064009

[screen.rows."write_read_16x2@ss"]
worst = 419.0577350196079
misses = 0
mean = 419.3992063320513
sigma = 0.25593758723399496
read0_ns_mean = 3.8674632349112983
read0_ns_sigma = 2.899519954817744
edge = 12.56602309936453

[violations]
hold_snm0 = -2.9850508133212683
hold_snm1 = -0.4550656560232143
read_held0 = -7.9999238220146704
read_held1 = -7.962740190726384
write_t0 = -0.990458620074986
write_t1 = -0.9838227030672261
halfselect_held1 = -7.962740192291602
halfselect_duty = -0.518760696932673
write_read_16x2 = -2.9616937914876535

[nominal]

[nominal.tt]
write0_ns = 0.2969014464189783
write0_margin_mv = 419.8621794111549
write0_held_mv = 799.9995932443849
write1_ns = 0.6160526432929458
write1_margin_mv = 427.04871872321826
write1_held_mv = 799.8265826522032
margin_mv = 419.8621794111549
read0_ns = 1.629603904801769
read_held0_mv = 799.9995932679544
read_q0_mv = 70.73626997655997
read_held1_mv = 799.8265823372791
read_q1_mv = 799.9995897556672
halfselect_qb_mv = 103.20850801018125
halfselect_duty_max = 0.997363424859941
halfselect_held1_mv = 799.8265827494157
snm0_mv = 474.5364233714374
snm1_mv = 203.93710387054983
leak_q1_pa = 0.360627109771694
peer_leak_pa = 0.03085606856828571
leak_ratio_q1 = 11.687396564264557

[nominal.ss]
write0_ns = 0.4162731689268835
write0_margin_mv = 419.35513402200445
write0_held_mv = 799.999759453572
write1_ns = 0.7401415909332059
write1_margin_mv = 426.61137738677456
write1_held_mv = 799.443877268586
margin_mv = 419.35513402200445
read0_ns = 2.6114172629737595
read_held0_mv = 799.9997594697313
read_q0_mv = 66.206025221907
read_held1_mv = 799.443876342498
read_q1_mv = 799.9997691224861
halfselect_qb_mv = 98.77045855379197
halfselect_duty_max = 0.9973322385922074
halfselect_held1_mv = 799.4438765735225
snm0_mv = 464.8654517316136
snm1_mv = 211.36566382633046
leak_q1_pa = 0.08270315855762878
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 12.542991038395133

[nominal.ff]
write0_ns = 0.19719878497797438
write0_margin_mv = 418.54510110492845
write0_held_mv = 799.9991002805939
write1_ns = 0.541136095875558
write1_margin_mv = 410.6135131015477
write1_held_mv = 799.8365432090749
margin_mv = 410.6135131015477
read0_ns = 1.214441825137257
read_held0_mv = 799.9991003308714
read_q0_mv = 75.34104885766946
read_held1_mv = 799.8365428577281
read_q1_mv = 799.9992184861499
halfselect_qb_mv = 111.35937808666927
halfselect_duty_max = 0.9966343818232417
halfselect_held1_mv = 799.8365436866418
snm0_mv = 480.55980464092295
snm1_mv = 194.89274037130275
leak_q1_pa = 1.5970150549216022
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 5.026118313119484

[nominal.sf]
write0_ns = 0.17967620347565472
write0_margin_mv = 418.2209661107039
write0_held_mv = 799.9923820996761
write1_ns = 0.5287590323195843
write1_margin_mv = 426.21884457005143
write1_held_mv = 799.9611552000434
margin_mv = 418.2209661107039
read0_ns = 1.1129653807249866
read_held0_mv = 799.9923822014671
read_q0_mv = 29.806448634392996
read_held1_mv = 799.9611512553402
read_q1_mv = 799.9889252633443
halfselect_qb_mv = 103.46512191816979
halfselect_duty_max = 0.9863678170368075
halfselect_held1_mv = 799.9611644186394
snm0_mv = 358.50508133212685
snm1_mv = 158.6440729511465
leak_q1_pa = 2.4490674245536415
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.54156979152174

[nominal.fs]
write0_ns = 0.4770689962506989
write0_margin_mv = 417.0103111108316
write0_held_mv = 799.9999779565765
write1_ns = 0.8088648466386985
write1_margin_mv = 396.16937914876536
write1_held_mv = 796.2740231711058
margin_mv = 396.16937914876536
read0_ns = 2.8183966000557064
read_held0_mv = 799.9999779575573
read_q0_mv = 73.51142746729484
read_held1_mv = 796.2740190726385
read_q1_mv = 799.9999812010758
halfselect_qb_mv = 128.2254840724548
halfselect_duty_max = 0.9637760696932673
halfselect_held1_mv = 796.2740192291602
snm0_mv = 463.36268177621514
snm1_mv = 105.50656560232143
leak_q1_pa = 0.06562155333011965
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.281236292534961

[fault_snm1_mv]
tt = 122.8613805350017
ss = 136.8167752376547
ff = 108.05004700279817
sf = 152.46691587041929
fs = 6.348052595397811e-07
