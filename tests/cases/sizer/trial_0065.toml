# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 65
batch = 4
seed = 1
tier = 1
area_um2 = 7.4276
width_nm = 5990
height_nm = 1240
deck = 0
place = 1
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 345
l2 = 335
l3 = 340
l4 = 285
l5 = 170
w3 = 900
w5 = 1160

[violations]
hold_snm0 = -3.536687976060934
hold_snm1 = -0.15573015562895123
read_held0 = -7.999980572932296
read_held1 = -7.948200627717476
write_t0 = -0.9823000742260132
write_t1 = -0.9826374008738549
halfselect_held1 = 7.999999884027346
halfselect_duty = 0.052443233370781384
write_read_16x2 = -2.9810909357842337

[nominal]

[nominal.tt]
write0_ns = 0.4905300272122446
write0_margin_mv = 421.83652986425966
write0_held_mv = 799.9998529364448
write1_ns = 0.6648863588881966
write1_margin_mv = 426.6034697704718
write1_held_mv = 799.8368637215457
margin_mv = 421.83652986425966
read0_ns = 3.9940680511015927
read_held0_mv = 799.9998529413549
read_q0_mv = 55.71227578775893
read_held1_mv = 799.8368628381658
read_q1_mv = 799.9998324169959
halfselect_qb_mv = 80.14555353902001
halfselect_duty_max = 0.9975698003545403
halfselect_held1_mv = 799.8368629462498
snm0_mv = 511.93562011028104
snm1_mv = 192.41013977967387
leak_q1_pa = 0.08282285804548299
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.684290167082831

[nominal.ss]
write0_ns = 0.6785873247135239
write0_margin_mv = 419.83770769565666
write0_held_mv = 799.9998551964175
write1_ns = 0.766549379913215
write1_margin_mv = 425.7888828604944
write1_held_mv = 799.7081501747858
margin_mv = 419.83770769565666
read0_ns = 5.312645268734073
read_held0_mv = 799.999855201202
read_q0_mv = 50.83225735454106
read_held1_mv = 799.7081485844968
read_q1_mv = 799.9997961104782
halfselect_qb_mv = 79.62758820606268
halfselect_duty_max = 0.9980047876015306
halfselect_held1_mv = 799.7081487184336
snm0_mv = 498.4595211851541
snm1_mv = 202.28945015887976
leak_q1_pa = 0.04406891518371481
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 6.685373114689386

[nominal.ff]
write0_ns = 0.36179311194342745
write0_margin_mv = 422.21917494338993
write0_held_mv = 799.9998419395398
write1_ns = 0.6075086707091231
write1_margin_mv = 412.0176097289314
write1_held_mv = 799.7161427444491
margin_mv = 412.0176097289314
read0_ns = 2.9264625544692393
read_held0_mv = 799.9998419448343
read_q0_mv = 60.653544220968975
read_held1_mv = 799.7161423456557
read_q1_mv = 799.9998505877059
halfselect_qb_mv = 81.88058536730392
halfselect_duty_max = 0.9950275616720319
halfselect_held1_mv = 799.7161424442252
snm0_mv = 519.6151670136185
snm1_mv = 169.09981640541196
leak_q1_pa = 0.16291157635881123
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.5127145513330055

[nominal.sf]
write0_ns = 0.30869202055465905
write0_margin_mv = 422.58320886629184
write0_held_mv = 799.9980572041159
write1_ns = 0.5930709007358672
write1_margin_mv = 425.6526305343249
write1_held_mv = 799.9667524728692
margin_mv = 422.58320886629184
read0_ns = 2.081727677310056
read_held0_mv = 799.9980572932296
read_q0_mv = 58.81948786782474
read_held1_mv = 799.9667503767974
read_q1_mv = 799.9976371997625
halfselect_qb_mv = 79.86377240175301
halfselect_duty_max = 0.9972882363945246
halfselect_held1_mv = 799.9667522098903
snm0_mv = 413.6687976060934
snm1_mv = 178.35057449157875
leak_q1_pa = 0.29325522045431374
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5438120415836564

[nominal.fs]
write0_ns = 0.8849962886993392
write0_margin_mv = 415.13508905670284
write0_held_mv = 799.9999884027205
write1_ns = 0.8681299563072571
write1_margin_mv = 398.10909357842337
write1_held_mv = 794.8200610467051
margin_mv = 398.10909357842337
read0_ns = 7.349286830607511
read_held0_mv = 799.9999884029468
read_q0_mv = 46.03518458740264
read_held1_mv = 794.8200627717476
read_q1_mv = 799.9999841045695
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.9066556766629219
halfselect_held1_mv = -799.9999884027346
snm0_mv = 486.37408793802314
snm1_mv = 75.57301556289512
leak_q1_pa = 0.04350010306109022
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.18642902541399195

[fault_snm1_mv]
tt = 128.93050763900158
ss = 158.04747144634743
ff = 86.72849159720133
sf = 171.30749893782794
fs = 4.2514869390691737e-07
