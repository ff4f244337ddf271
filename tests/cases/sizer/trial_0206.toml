# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 206
batch = 12
seed = 1
tier = 2
area_um2 = 6.02945
width_nm = 5635
height_nm = 1070
deck = 3
place = 1
refused = "tier 3 screen: write_t0@ss: 3 of 24 copies miss; write_read_16x2@ss: 3 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 310
l3 = 200
l4 = 160
l5 = 195
w3 = 900
w5 = 825

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 423.9555157800073
misses = 0
mean = 443.61170923139
sigma = 9.195082044598726

[screen.rows."hold_snm1@ss"]
worst = 216.76210280256527
misses = 0
mean = 245.04581099701983
sigma = 10.070645768124212

[screen.rows."read_held0@ss"]
worst = 799.999487672747
misses = 0
mean = 799.9997164633894
sigma = 9.242385700769562e-05

[screen.rows."read_held1@ss"]
worst = 799.1075371007122
misses = 0
mean = 799.4485702220122
sigma = 0.15811995543552546

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 3
mean = 12.826700652943435
sigma = 32.88493540188601

[screen.rows."write_t1@ss"]
worst = 0.8552182286800161
misses = 0
mean = 0.7696564601969657
sigma = 0.040861517571468

[screen.rows."halfselect_held1@ss"]
worst = 799.1075371245197
misses = 0
mean = 799.4485702365806
sigma = 0.15811995504548385

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -170.46895091834813
misses = 3
mean = 350.29279685685566
sigma = 167.58882132595681

[violations]
hold_snm0 = -2.91734580571849
hold_snm1 = -0.44332426322482715
read_held0 = -7.999907981618477
read_held1 = -7.959643347960463
write_t0 = -0.9824850251518733
write_t1 = -0.9828470891943317
halfselect_held1 = -7.9596433480170825
halfselect_duty = -0.534078923001885
write_read_16x2 = -2.970476089228431

[nominal]

[nominal.tt]
write0_ns = 0.46005516673468705
write0_margin_mv = 421.1091052298884
write0_held_mv = 799.9995267702631
write1_ns = 0.6318502394580463
write1_margin_mv = 426.02783888699815
write1_held_mv = 799.848993310791
margin_mv = 421.1091052298884
read0_ns = 3.444480489615387
read_held0_mv = 799.9995267843024
read_q0_mv = 51.73283953101948
read_held1_mv = 799.848993296541
read_q1_mv = 799.9999912600329
halfselect_qb_mv = 103.26990401822034
halfselect_duty_max = 0.9997370261698961
halfselect_held1_mv = 799.848993304553
snm0_mv = 439.1976952854203
snm1_mv = 238.98501230519108
leak_q1_pa = 0.026874336089832696
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8709976667697411

[nominal.ss]
write0_ns = 0.6446166933566797
write0_margin_mv = 419.33441810598663
write0_held_mv = 799.9997000139346
write1_ns = 0.7567735838153453
write1_margin_mv = 425.2999123437683
write1_held_mv = 799.5324067258429
margin_mv = 419.33441810598663
read0_ns = 8.416388053257648
read_held0_mv = 799.9997000240993
read_q0_mv = 50.46976865474107
read_held1_mv = 799.5324065249564
read_q1_mv = 799.999985231087
halfselect_qb_mv = 97.95656803407316
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5324065389502
snm0_mv = 443.22739925240796
snm1_mv = 247.832535459493
leak_q1_pa = 0.017757496861836586
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.693815789473684

[nominal.ff]
write0_ns = 0.333277010890594
write0_margin_mv = 421.2023883475286
write0_held_mv = 799.9989950470176
write1_ns = 0.5702743164808481
write1_margin_mv = 410.8029312294014
write1_held_mv = 799.834591843185
margin_mv = 410.8029312294014
read0_ns = 2.425818814448405
read_held0_mv = 799.9989950730924
read_q0_mv = 52.77755901172679
read_held1_mv = 799.8345918397526
read_q1_mv = 799.9999940069243
halfselect_qb_mv = 112.03410086712688
halfselect_duty_max = 0.9992070700973272
halfselect_held1_mv = 799.8345918464711
snm0_mv = 428.49087399075813
snm1_mv = 222.16643133022444
leak_q1_pa = 0.044154350314906665
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13896312351398052

[nominal.sf]
write0_ns = 0.2713267913113899
write0_margin_mv = 421.3636466101392
write0_held_mv = 799.9907979525765
write1_ns = 0.5543585229495136
write1_margin_mv = 425.30774284633543
write1_held_mv = 799.9755512978952
margin_mv = 421.3636466101392
read0_ns = 2.7252866022063102
read_held0_mv = 799.9907981618477
read_q0_mv = 39.5340097403066
read_held1_mv = 799.9755511795775
read_q1_mv = 799.9998007398543
halfselect_qb_mv = 103.65959599310078
halfselect_duty_max = 0.9989727549254894
halfselect_held1_mv = 799.9755514055563
snm0_mv = 351.734580571849
snm1_mv = 233.28251643110102
leak_q1_pa = 0.14885532043096283
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27603847072514215

[nominal.fs]
write0_ns = 0.875748742406337
write0_margin_mv = 414.3274119351322
write0_held_mv = 799.9999748731469
write1_ns = 0.8576455402834142
write1_margin_mv = 397.0476089228431
write1_held_mv = 795.9643348036495
margin_mv = 397.0476089228431
read0_ns = 7.726810424486999
read_held0_mv = 799.9999748737204
read_q0_mv = 52.13365383034174
read_held1_mv = 795.9643347960463
read_q1_mv = 799.9999993321421
halfselect_qb_mv = 134.1272097053727
halfselect_duty_max = 0.9653078923001885
halfselect_held1_mv = 795.9643348017082
snm0_mv = 383.1446162731837
snm1_mv = 104.33242632248272
leak_q1_pa = 0.014789384994440269
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06338308272772894

[fault_snm1_mv]
tt = 129.18821492667539
ss = 144.54539196638376
ff = 113.02793339013186
sf = 216.39769485310535
fs = 5.166348412895036e-07
