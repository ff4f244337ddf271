# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 152
batch = 9
seed = 1
tier = 2
area_um2 = 5.9777000000000005
width_nm = 5290
height_nm = 1130
deck = 1
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 185
l2 = 260
l3 = 200
l4 = 285
l5 = 195
w3 = 900
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.9430684109489
misses = 0
mean = 459.73074710684403
sigma = 8.760880540706006

[screen.rows."hold_snm1@ss"]
worst = 223.69608297902576
misses = 0
mean = 240.20316808429874
sigma = 8.549279192970413

[screen.rows."read_held0@ss"]
worst = 799.9996926999128
misses = 0
mean = 799.9998078912794
sigma = 5.203334220884969e-05

[screen.rows."read_held1@ss"]
worst = 799.2404249277095
misses = 0
mean = 799.5462784695462
sigma = 0.11930434396658482

[screen.rows."write_t0@ss"]
worst = 0.4741775418163954
misses = 0
mean = 0.4060169556271232
sigma = 0.029517447236959128

[screen.rows."write_t1@ss"]
worst = 0.7554699091355985
misses = 0
mean = 0.7051698599182613
sigma = 0.02333592211282673

[screen.rows."halfselect_held1@ss"]
worst = 799.2404249515012
misses = 0
mean = 799.5462784958528
sigma = 0.11930434392924691

[screen.rows."halfselect_duty@ss"]
worst = 0.9965612096711993
misses = 0
mean = 0.9979511876202499
sigma = 0.0006179832525029455
edge = 0.9960972378627411

[screen.rows."write_read_16x2@ss"]
worst = 153.94504368475424
misses = 0
mean = 392.2128621342432
sigma = 72.09906971786502
read0_ns_mean = 8.152993038645699
read0_ns_sigma = 9.750093290655984
edge = 37.40327291061365

[violations]
hold_snm0 = -3.297280731941097
hold_snm1 = -0.2576266234259974
read_held0 = -7.999972280538642
read_held1 = -7.953658591083345
write_t0 = -0.9901119582835112
write_t1 = -0.9849444975686293
halfselect_held1 = -7.953658594812577
halfselect_duty = -0.1563623146563764
write_read_16x2 = -2.9513201048307165

[nominal]

[nominal.tt]
write0_ns = 0.2693865075055317
write0_margin_mv = 417.0557898910272
write0_held_mv = 799.9998295423409
write1_ns = 0.6215891102891078
write1_margin_mv = 426.62541231873183
write1_held_mv = 799.8056422879216
margin_mv = 417.0557898910272
read0_ns = 1.8527745579234107
read_held0_mv = 799.9998295526461
read_q0_mv = 74.735394256577
read_held1_mv = 799.8056422252297
read_q1_mv = 799.9999123099785
halfselect_qb_mv = 79.76515610373885
halfselect_duty_max = 0.9984282217919827
halfselect_held1_mv = 799.8056422729424
snm0_mv = 471.46018142575326
snm1_mv = 219.67777348302684
leak_q1_pa = 0.239570516202825
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 7.76410234787314

[nominal.ss]
write0_ns = 0.4001408765009078
write0_margin_mv = 416.42425397342004
write0_held_mv = 799.9998224544414
write1_ns = 0.7120457413702184
write1_margin_mv = 426.385209263024
write1_held_mv = 799.5557201160467
margin_mv = 416.42425397342004
read0_ns = 3.817896480646766
read_held0_mv = 799.9998224662261
read_q0_mv = 70.32762725282156
read_held1_mv = 799.5557200079746
read_q1_mv = 799.9999569882056
halfselect_qb_mv = 79.8624701670645
halfselect_duty_max = 0.99808978009969
halfselect_held1_mv = 799.5557200322677
snm0_mv = 461.12090920983326
snm1_mv = 239.75285306532356
leak_q1_pa = 0.045716035124154786
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 6.935245645487591

[nominal.ff]
write0_ns = 0.1923467364031488
write0_margin_mv = 415.60701152738494
write0_held_mv = 799.9998163343951
write1_ns = 0.5644947296064373
write1_margin_mv = 409.5336204028318
write1_held_mv = 799.761585559732
margin_mv = 409.5336204028318
read0_ns = 1.2875876051524386
read_held0_mv = 799.9998163449613
read_q0_mv = 80.54954161079145
read_held1_mv = 799.7615854455842
read_q1_mv = 799.9997996139084
halfselect_qb_mv = 80.9871314927469
halfselect_duty_max = 0.9969624131917953
halfselect_held1_mv = 799.7615855477591
snm0_mv = 475.04845312099053
snm1_mv = 188.47154513163585
leak_q1_pa = 1.310076396324189
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 4.123043798708832

[nominal.sf]
write0_ns = 0.15760791872213886
write0_margin_mv = 415.3440272245011
write0_held_mv = 799.9972280041299
write1_ns = 0.5487811645081564
write1_margin_mv = 425.7010229987672
write1_held_mv = 799.9573422978191
margin_mv = 415.3440272245011
read0_ns = 1.3331336096948547
read_held0_mv = 799.9972280538642
read_q0_mv = 35.61807593180613
read_held1_mv = 799.9573400755004
read_q1_mv = 799.9969505239347
halfselect_qb_mv = 79.4180212260858
halfselect_duty_max = 0.9982513953000307
halfselect_held1_mv = 799.9573419003391
snm0_mv = 389.7280731941097
snm1_mv = 193.67301231229402
leak_q1_pa = 2.233829874548343
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.142431594955603

[nominal.fs]
write0_ns = 0.49440208582443823
write0_margin_mv = 412.8675647878946
write0_held_mv = 799.9999885529396
write1_ns = 0.7527751215685328
write1_margin_mv = 395.13201048307167
write1_held_mv = 795.3658591085405
margin_mv = 395.13201048307167
read0_ns = 3.799491150656621
read_held0_mv = 799.9999885533506
read_q0_mv = 72.95641653615237
read_held1_mv = 795.3658591083345
read_q1_mv = 799.9999967618793
halfselect_qb_mv = 182.91166936790938
halfselect_duty_max = 0.9275362314656377
halfselect_held1_mv = 795.3658594812576
snm0_mv = 404.9112852871506
snm1_mv = 85.76266234259974
leak_q1_pa = 0.03883243553104432
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.16642535332733613

[fault_snm1_mv]
tt = 183.2409775281334
ss = 214.13369733450438
ff = 145.13440282061762
sf = 191.48091808713912
fs = 30.851520110686913
