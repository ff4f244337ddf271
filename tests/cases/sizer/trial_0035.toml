# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 35
batch = 2
seed = 1
tier = 1
area_um2 = 7.1398
width_nm = 6155
height_nm = 1160
deck = 0
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 815
l1 = 290
l2 = 270
l3 = 300
l4 = 300
l5 = 275
w3 = 975
w5 = 880

[violations]
hold_snm0 = -2.4495025548624074
hold_snm1 = -0.9511079242993188
read_held0 = -7.999862316442505
read_held1 = -7.986655952918251
write_t0 = 0.96
write_t1 = -0.9849968146437592
halfselect_held1 = -7.986655953119951
halfselect_duty = -0.8213968360275026
write_read_16x2 = 3.703504781121305

[nominal]

[nominal.tt]
write0_ns = 0.25779283454814106
write0_margin_mv = 419.5436815087451
write0_held_mv = 799.999022243968
write1_ns = 0.6249932374384457
write1_margin_mv = 426.51178454925065
write1_held_mv = 799.9091899592589
margin_mv = 419.5436815087451
read0_ns = 3.5121494109284725
read_held0_mv = 799.9990223287206
read_q0_mv = 72.48591932876892
read_held1_mv = 799.9091894495018
read_q1_mv = 799.999483018375
halfselect_qb_mv = 79.01463300479054
halfselect_duty_max = 0.9992989832535386
halfselect_held1_mv = 799.9091898011004
snm0_mv = 416.76001043862954
snm1_mv = 210.62377920176263
leak_q1_pa = 0.3571721911288517
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 11.575956483850112

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -270.35047811213053
write0_held_mv = 799.9989834776175
write1_ns = 0.577690839877036
write1_margin_mv = 425.87486806158535
write1_held_mv = 799.8036085120311
margin_mv = -270.35047811213053
read0_ns = 42.125000000000014
read_held0_mv = 799.9989828705872
read_q0_mv = 57.49136831717924
read_held1_mv = 799.8036082288685
read_q1_mv = 799.9995529150146
halfselect_qb_mv = 78.54311914672222
halfselect_duty_max = 0.9994698334485292
halfselect_held1_mv = 799.8036085522962
snm0_mv = 399.2380260384721
snm1_mv = 208.12825138813014
leak_q1_pa = 0.1272940086671781
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 19.310526315789474

[nominal.ff]
write0_ns = 0.17993947102416463
write0_margin_mv = 418.4881622661867
write0_held_mv = 799.9990015778521
write1_ns = 0.5729573337575715
write1_margin_mv = 411.1814982004904
write1_held_mv = 799.8687279392556
margin_mv = 411.1814982004904
read0_ns = 1.235212009868448
read_held0_mv = 799.9990016720242
read_q0_mv = 84.01870572833775
read_held1_mv = 799.8687273390645
read_q1_mv = 799.9993631046603
halfselect_qb_mv = 79.76019140517168
halfselect_duty_max = 0.9992413865402341
halfselect_held1_mv = 799.8687277425744
snm0_mv = 435.34112289255825
snm1_mv = 212.3804757091621
leak_q1_pa = 1.0002313647478056
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 3.1479234739977016

[nominal.sf]
write0_ns = 0.15259438150877003
write0_margin_mv = 316.485829938149
write0_held_mv = 799.9862312785494
write1_ns = 0.40122664087250826
write1_margin_mv = 425.66457480005215
write1_held_mv = 799.9682066296893
margin_mv = 316.485829938149
read0_ns = 22.158041533065912
read_held0_mv = 799.9862316442506
read_q0_mv = 33.48414780794215
read_held1_mv = 799.9681988198714
read_q1_mv = 799.9910986630654
halfselect_qb_mv = 79.3028403025246
halfselect_duty_max = 0.9940396836027503
halfselect_held1_mv = 799.9682058876591
snm0_mv = 304.95025548624074
snm1_mv = 155.11079242993188
leak_q1_pa = 1.5613868704911216
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.8954480276073054

[nominal.fs]
write0_ns = 0.4401059962920133
write0_margin_mv = 416.5795460211718
write0_held_mv = 799.9999286768898
write1_ns = 0.7501592678120375
write1_margin_mv = 397.0826676221616
write1_held_mv = 798.6655954909105
margin_mv = 397.0826676221616
read0_ns = 2.4198880191325145
read_held0_mv = 799.9999286800605
read_q0_mv = 61.27845472123115
read_held1_mv = 798.6655952918251
read_q1_mv = 799.9999664509027
halfselect_qb_mv = 80.52518905101721
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.665595311995
snm0_mv = 486.407386499739
snm1_mv = 209.83532512117785
leak_q1_pa = 0.08779066883179976
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.37624714698863254

[fault_snm1_mv]
tt = 194.6377845957522
ss = 197.5696047713419
ff = 186.29888992919402
sf = 153.08476402743528
fs = 122.04275772900084
