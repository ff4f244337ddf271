# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 174
batch = 10
seed = 1
tier = 2
area_um2 = 6.272950000000001
width_nm = 5755
height_nm = 1090
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 200
l2 = 245
l3 = 285
l4 = 255
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 448.8855484208708
misses = 0
mean = 468.9994000994047
sigma = 9.083753023098884

[screen.rows."hold_snm1@ss"]
worst = 205.03251985836923
misses = 0
mean = 226.44016514150883
sigma = 8.406234182967745

[screen.rows."read_held0@ss"]
worst = 799.9997087798104
misses = 0
mean = 799.9998258984215
sigma = 4.9908491040777285e-05

[screen.rows."read_held1@ss"]
worst = 799.362204412168
misses = 0
mean = 799.5822688878892
sigma = 0.10337356501964066

[screen.rows."write_t0@ss"]
worst = 0.9058339266305016
misses = 0
mean = 0.6933245729040348
sigma = 0.09901278431039218

[screen.rows."write_t1@ss"]
worst = 0.8050577904187435
misses = 0
mean = 0.752084684066272
sigma = 0.024851831807419112

[screen.rows."halfselect_held1@ss"]
worst = 799.3622044761127
misses = 0
mean = 799.5822689315899
sigma = 0.10337356347333126

[screen.rows."halfselect_duty@ss"]
worst = 0.9979129396378994
misses = 0
mean = 0.9993375254562125
sigma = 0.0004789960852506872
edge = 0.9979005372004603

[screen.rows."write_read_16x2@ss"]
worst = 396.20933789772255
misses = 0
mean = 416.2427732364841
sigma = 4.281526395026786
read0_ns_mean = 7.520504247087832
read0_ns_sigma = 4.53840425085534
edge = 21.13571699965385

[violations]
hold_snm0 = -3.3152517728857474
hold_snm1 = -0.4110275435521798
read_held0 = -7.9999747277861415
read_held1 = -7.965792562063694
write_t0 = -0.9808230150634546
write_t1 = -0.9832836516511683
halfselect_held1 = -7.965792562184646
halfselect_duty = -0.45830811089277224
write_read_16x2 = -2.9709389157506636

[nominal]

[nominal.tt]
write0_ns = 0.4738526314008169
write0_margin_mv = 418.87576576173166
write0_held_mv = 799.9998204097657
write1_ns = 0.6437850349712875
write1_margin_mv = 426.57474387021557
write1_held_mv = 799.8246912922192
margin_mv = 418.87576576173166
read0_ns = 3.5696505877582467
read_held0_mv = 799.9998204148233
read_q0_mv = 49.66598757568674
read_held1_mv = 799.824691145759
read_q1_mv = 799.9999619750015
halfselect_qb_mv = 81.66578702266384
halfselect_duty_max = 0.9988384796306491
halfselect_held1_mv = 799.8246911715894
snm0_mv = 481.6613472347074
snm1_mv = 216.95093804750002
leak_q1_pa = 0.032984514429577554
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.0690887522103627

[nominal.ss]
write0_ns = 0.6709708998992632
write0_margin_mv = 417.1322291299383
write0_held_mv = 799.9998165685564
write1_ns = 0.7441423125836053
write1_margin_mv = 425.8731670868419
write1_held_mv = 799.6359905216242
margin_mv = 417.1322291299383
read0_ns = 5.564412002948728
read_held0_mv = 799.9998165749312
read_q0_mv = 46.63121930354297
read_held1_mv = 799.6359901242181
read_q1_mv = 799.9999433945684
halfselect_qb_mv = 81.13020555969757
halfselect_duty_max = 0.9993153028190136
halfselect_held1_mv = 799.6359901634969
snm0_mv = 468.11960833036073
snm1_mv = 228.18424467421664
leak_q1_pa = 0.02089001409673627
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.168185541129627

[nominal.ff]
write0_ns = 0.34200965895607816
write0_margin_mv = 418.993663697684
write0_held_mv = 799.9998099855927
write1_ns = 0.595599455871124
write1_margin_mv = 411.05666554458685
write1_held_mv = 799.7760564596139
margin_mv = 411.05666554458685
read0_ns = 2.470277687463849
read_held0_mv = 799.9998099909133
read_q0_mv = 53.19475909554486
read_held1_mv = 799.7760564325687
read_q1_mv = 799.9999713068206
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9977806489914656
halfselect_held1_mv = 799.776056452457
snm0_mv = 487.14100836816533
snm1_mv = 193.0957258348062
leak_q1_pa = 0.05663876214822422
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.17825422056828388

[nominal.sf]
write0_ns = 0.2628210832270952
write0_margin_mv = 419.0362746414254
write0_held_mv = 799.9974727101147
write1_ns = 0.5766869032618018
write1_margin_mv = 425.87623554893327
write1_held_mv = 799.9625565229817
margin_mv = 419.0362746414254
read0_ns = 2.1046340634593577
read_held0_mv = 799.9974727786141
read_q0_mv = 43.10107913336317
read_held1_mv = 799.9625560097617
read_q1_mv = 799.9991521427802
halfselect_qb_mv = 81.53872332287067
halfselect_duty_max = 0.9984024977311492
halfselect_held1_mv = 799.9625566980411
snm0_mv = 391.52517728857475
snm1_mv = 195.39211559682673
leak_q1_pa = 0.17055501914466853
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3162785617799037

[nominal.fs]
write0_ns = 0.958849246827274
write0_margin_mv = 412.1807418815827
write0_held_mv = 799.9999872449206
write1_ns = 0.8358174174415893
write1_margin_mv = 397.0938915750664
write1_held_mv = 796.5792589942372
margin_mv = 397.0938915750664
read0_ns = 8.109254021972049
read_held0_mv = 799.9999872450481
read_q0_mv = 44.23212431273644
read_held1_mv = 796.5792562063693
read_q1_mv = 799.9999972905238
halfselect_qb_mv = 112.60545144804098
halfselect_duty_max = 0.9577308110892773
halfselect_held1_mv = 796.5792562184646
snm0_mv = 440.872781768987
snm1_mv = 101.10275435521798
leak_q1_pa = 0.015837180359095177
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06787363458668853

[fault_snm1_mv]
tt = 150.00214853558916
ss = 183.836656797698
ff = 106.59834837672015
sf = 188.31334560686193
fs = 11.14008176832222
