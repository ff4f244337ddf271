# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 27
batch = 1
seed = 1
tier = 1
area_um2 = 6.469200000000001
width_nm = 5990
height_nm = 1080
deck = 2
place = 2
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 755
l1 = 205
l2 = 250
l3 = 270
l4 = 150
l5 = 270
w3 = 760
w5 = 1050

[violations]
hold_snm0 = -2.140897320472616
hold_snm1 = -1.0401843904151626
read_held0 = -7.999559011992352
read_held1 = -7.983388758505307
write_t0 = 0.96
write_t1 = -0.9840178171259387
halfselect_held1 = -7.983388758719144
halfselect_duty = -0.7326787774860855
write_read_16x2 = 3.880690239802677

[nominal]

[nominal.tt]
write0_ns = 0.28509980328975537
write0_margin_mv = 418.71763811901246
write0_held_mv = 799.9978818313372
write1_ns = 0.6086043900081961
write1_margin_mv = 427.13238715062886
write1_held_mv = 799.8835283762969
margin_mv = 418.71763811901246
read0_ns = 2.003668547623306
read_held0_mv = 799.9978820000509
read_q0_mv = 67.15595495133564
read_held1_mv = 799.88352813481
read_q1_mv = 799.999608063825
halfselect_qb_mv = 110.39983371706327
halfselect_duty_max = 0.9983914392068982
halfselect_held1_mv = 799.8835285858331
snm0_mv = 389.55866133782047
snm1_mv = 226.8531953123577
leak_q1_pa = 0.35866925748861966
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 11.625130021646847

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -288.0690239802677
write0_held_mv = 799.9990050201727
write1_ns = 0.6108923660313508
write1_margin_mv = 426.6803328840295
write1_held_mv = 799.55147423435
margin_mv = -288.0690239802677
read0_ns = 42.125000000000014
read_held0_mv = 799.9990043787434
read_q0_mv = 56.21104679408964
read_held1_mv = 799.5514739740079
read_q1_mv = 799.9997467400648
halfselect_qb_mv = 102.75414705223052
halfselect_duty_max = 0.9985682461410761
halfselect_held1_mv = 799.5514742489341
snm0_mv = 399.009903396517
snm1_mv = 225.34006101161526
leak_q1_pa = 0.09411850639129415
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 14.274039726387793

[nominal.ff]
write0_ns = 0.17442259729634557
write0_margin_mv = 417.49427504683024
write0_held_mv = 799.9931758363294
write1_ns = 0.512339666606394
write1_margin_mv = 410.5042147554515
write1_held_mv = 799.8810147862663
margin_mv = 410.5042147554515
read0_ns = 1.1465063905899768
read_held0_mv = 799.9931764065661
read_q0_mv = 77.45803038841167
read_held1_mv = 799.8810144878764
read_q1_mv = 799.9993503381853
halfselect_qb_mv = 123.89783450730565
halfselect_duty_max = 0.9977686870843172
halfselect_held1_mv = 799.8810153467749
snm0_mv = 371.2948121827674
snm1_mv = 228.62115016602488
leak_q1_pa = 1.3876653732342037
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 4.367277817056159

[nominal.sf]
write0_ns = 0.1635051640138716
write0_margin_mv = 424.5710858927306
write0_held_mv = 799.9559003063598
write1_ns = 0.406878603813297
write1_margin_mv = 426.4624216856999
write1_held_mv = 799.9709752665514
margin_mv = 424.5710858927306
read0_ns = 11.235408877644161
read_held0_mv = 799.9559011992352
read_q0_mv = 28.581114964481678
read_held1_mv = 799.9709719823888
read_q1_mv = 799.9910197873122
halfselect_qb_mv = 110.99416566060795
halfselect_duty_max = 0.9851678777486086
halfselect_held1_mv = 799.9709842422609
snm0_mv = 274.0897320472616
snm1_mv = 164.01843904151627
leak_q1_pa = 2.0689604543489004
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.8366964523390372

[nominal.fs]
write0_ns = 0.49480519072102425
write0_margin_mv = 415.7969620138826
write0_held_mv = 799.9998960708953
write1_ns = 0.7991091437030633
write1_margin_mv = 396.08629160415745
write1_held_mv = 798.3388761522565
margin_mv = 396.08629160415745
read0_ns = 2.5910171499485983
read_held0_mv = 799.9998960754929
read_q0_mv = 60.9218162875742
read_held1_mv = 798.3388758505307
read_q1_mv = 799.9999805202862
halfselect_qb_mv = 112.23049454251458
halfselect_duty_max = 0.9986043265089393
halfselect_held1_mv = 798.3388758719144
snm0_mv = 453.2974766921042
snm1_mv = 204.73405110055435
leak_q1_pa = 0.06845088731943783
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.2933609650019516

[fault_snm1_mv]
tt = 187.21681025098593
ss = 175.6193811827078
ff = 192.98868220763993
sf = 160.0981735907176
fs = 71.51209414168565
