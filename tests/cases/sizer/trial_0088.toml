# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 88
batch = 5
seed = 1
tier = 2
area_um2 = 6.475949999999999
width_nm = 5265
height_nm = 1230
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 325
l3 = 215
l4 = 335
l5 = 180
w3 = 715
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.9243634490351
misses = 0
mean = 467.7241184958408
sigma = 8.752476073385454

[screen.rows."hold_snm1@ss"]
worst = 213.4168822991724
misses = 0
mean = 237.0743706446265
sigma = 8.523992289967206

[screen.rows."read_held0@ss"]
worst = 799.9995956485212
misses = 0
mean = 799.9997477599891
sigma = 7.172179765591293e-05

[screen.rows."read_held1@ss"]
worst = 799.6424817125519
misses = 0
mean = 799.7611617127255
sigma = 0.05440083450107851

[screen.rows."write_t0@ss"]
worst = 0.7223614512886236
misses = 0
mean = 0.5986867247753515
sigma = 0.056793422165917214

[screen.rows."write_t1@ss"]
worst = 0.7609924675722368
misses = 0
mean = 0.7334483370982922
sigma = 0.019171354533486607

[screen.rows."halfselect_held1@ss"]
worst = 799.6424817629695
misses = 0
mean = 799.7611617464452
sigma = 0.05440083365555415

[screen.rows."halfselect_duty@ss"]
worst = 0.9992434270679951
misses = 0
mean = 0.999771713395603
sigma = 0.00023385665160785806
edge = 0.9990701434407794

[screen.rows."write_read_16x2@ss"]
worst = 402.4307015902657
misses = 0
mean = 417.35076709980075
sigma = 3.1972450045504877
read0_ns_mean = 6.795017268817464
read0_ns_sigma = 4.363300466748409
edge = 19.884918669062692

[violations]
hold_snm0 = -3.352760628770775
hold_snm1 = -0.24690849355838196
read_held0 = -7.999967569895427
read_held1 = -7.958127965621426
write_t0 = -0.9849619363455434
write_t1 = -0.9844409624299246
halfselect_held1 = -7.958127967252873
halfselect_duty = -0.16460170684754805
write_read_16x2 = -2.9812657265306006

[nominal]

[nominal.tt]
write0_ns = 0.41439792541677356
write0_margin_mv = 419.7266081833432
write0_held_mv = 799.99976751972
write1_ns = 0.6397886782768296
write1_margin_mv = 423.4314048417167
write1_held_mv = 799.8832457134081
margin_mv = 419.7266081833432
read0_ns = 3.709553078652732
read_held0_mv = 799.999767526826
read_q0_mv = 54.00104637382195
read_held1_mv = 799.8832456837089
read_q1_mv = 799.9999613701963
halfselect_qb_mv = 77.9848299340043
halfselect_duty_max = 0.9993498045951128
halfselect_held1_mv = 799.8832457036486
snm0_mv = 472.511502820729
snm1_mv = 221.44726076289012
leak_q1_pa = 0.07286879433188176
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.361811588091423

[nominal.ss]
write0_ns = 0.5884657332548038
write0_margin_mv = 418.016938382728
write0_held_mv = 799.9997367076429
write1_ns = 0.7288141980999825
write1_margin_mv = 422.50860959740487
write1_held_mv = 799.7892222465632
margin_mv = 418.016938382728
read0_ns = 4.922893405167557
read_held0_mv = 799.9997367152544
read_q0_mv = 49.32948823046493
read_held1_mv = 799.789222195212
read_q1_mv = 799.9999419196473
halfselect_qb_mv = 77.53718811611944
halfselect_duty_max = 0.9998849909752607
halfselect_held1_mv = 799.7892222261826
snm0_mv = 467.72258452479997
snm1_mv = 238.7591050110939
leak_q1_pa = 0.04078313207978024
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 6.186809210526316

[nominal.ff]
write0_ns = 0.2981934604218317
write0_margin_mv = 419.79445509055995
write0_held_mv = 799.9997682586263
write1_ns = 0.5908023027366056
write1_margin_mv = 410.8381345070475
write1_held_mv = 799.7741560785907
margin_mv = 410.8381345070475
read0_ns = 2.6995814838621612
read_held0_mv = 799.9997682653185
read_q0_mv = 58.6565780023767
read_held1_mv = 799.7741560514296
read_q1_mv = 799.9999716990334
halfselect_qb_mv = 79.35697480456113
halfselect_duty_max = 0.9972780244424939
halfselect_held1_mv = 799.7741560659447
snm0_mv = 464.0916584791793
snm1_mv = 188.61260118231797
leak_q1_pa = 0.13500463767746052
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.4248882840928013

[nominal.sf]
write0_ns = 0.24678126528073108
write0_margin_mv = 420.3418777728096
write0_held_mv = 799.996756892963
write1_ns = 0.5764455218702551
write1_margin_mv = 422.23310375369107
write1_held_mv = 799.9751592521336
margin_mv = 420.3418777728096
read0_ns = 2.1597148483393767
read_held0_mv = 799.9967569895426
read_q0_mv = 47.77390127958012
read_held1_mv = 799.9751586045553
read_q1_mv = 799.9993267144296
halfselect_qb_mv = 77.94423414730701
halfselect_duty_max = 0.9993055742233992
halfselect_held1_mv = 799.9751590037167
snm0_mv = 395.2760628770775
snm1_mv = 215.72660411198714
leak_q1_pa = 0.30956617477762016
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5740619362912053

[nominal.fs]
write0_ns = 0.7519031827228257
write0_margin_mv = 412.806943193159
write0_held_mv = 799.9999815751206
write1_ns = 0.7779518785037709
write1_margin_mv = 398.12657265306007
write1_held_mv = 795.8127965666783
margin_mv = 398.12657265306007
read0_ns = 7.219810086899642
read_held0_mv = 799.9999815753685
read_q0_mv = 46.12096124910071
read_held1_mv = 795.8127965621426
read_q1_mv = 799.9999970740625
halfselect_qb_mv = 166.87615313653149
halfselect_duty_max = 0.9283601706847548
halfselect_held1_mv = 795.8127967252873
snm0_mv = 413.9135222943071
snm1_mv = 84.6908493558382
leak_q1_pa = 0.036081597779014096
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.154635429251157

[fault_snm1_mv]
tt = 155.62538260130086
ss = 194.39983516483724
ff = 110.52873383976323
sf = 208.22594439849132
fs = 6.102473853138098
