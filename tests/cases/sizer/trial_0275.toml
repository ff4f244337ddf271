# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 275
batch = 17
seed = 1
tier = 2
area_um2 = 5.243
width_nm = 4900
height_nm = 1070
deck = 0
place = 3

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 275
l3 = 215
l4 = 255
l5 = 195
w3 = 555
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 437.90167456526314
misses = 0
mean = 457.12976077344194
sigma = 11.52811367671427

[screen.rows."hold_snm1@ss"]
worst = 207.39428675854717
misses = 0
mean = 237.7601747113577
sigma = 11.439025952316486

[screen.rows."read_held0@ss"]
worst = 799.9997702512769
misses = 0
mean = 799.9998728569361
sigma = 4.107719563369541e-05

[screen.rows."read_held1@ss"]
worst = 798.9374098696512
misses = 0
mean = 799.3456792643259
sigma = 0.18900603636005198

[screen.rows."write_t0@ss"]
worst = 0.7794031944710085
misses = 0
mean = 0.5965591921889916
sigma = 0.0827499179730989

[screen.rows."write_t1@ss"]
worst = 0.8012236896612848
misses = 0
mean = 0.7412084266556965
sigma = 0.027491019474562534

[screen.rows."halfselect_held1@ss"]
worst = 798.9374099080233
misses = 0
mean = 799.3456792638686
sigma = 0.18900601721637744

[screen.rows."halfselect_duty@ss"]
worst = 0.9958071270957589
misses = 0
mean = 0.998808424687013
sigma = 0.0009465271783786271
edge = 0.9959688431518772

[screen.rows."write_read_16x2@ss"]
worst = 241.9367708200747
misses = 0
mean = 409.2921301765194
sigma = 35.649572761478474
read0_ns_mean = 8.225155002419516
read0_ns_sigma = 5.939667509842769
edge = 26.04415753194782

[violations]
hold_snm0 = -3.2748173029883323
hold_snm1 = -0.24076172828114337
read_held0 = -7.999978261830261
read_held1 = -7.947896770094201
write_t0 = -0.9848233917824118
write_t1 = -0.9841198256813394
halfselect_held1 = -7.947896791352304
halfselect_duty = -0.13799300132691816
write_read_16x2 = -2.959700874098737

[nominal]

[nominal.tt]
write0_ns = 0.394338657581077
write0_margin_mv = 418.0781852887158
write0_held_mv = 799.9998650540911
write1_ns = 0.6329471341328912
write1_margin_mv = 424.9360849103127
write1_held_mv = 799.7589748877342
margin_mv = 418.0781852887158
read0_ns = 3.333252896401362
read_held0_mv = 799.9998650597724
read_q0_mv = 62.067984189280565
read_held1_mv = 799.7589747770107
read_q1_mv = 799.9999565467333
halfselect_qb_mv = 81.85891944694926
halfselect_duty_max = 0.9985906984657049
halfselect_held1_mv = 799.7589748004924
snm0_mv = 462.81267833985095
snm1_mv = 218.50847894482496
leak_q1_pa = 0.06356655653239063
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.060308959545697

[nominal.ss]
write0_ns = 0.5806493044569851
write0_margin_mv = 416.5885342842397
write0_held_mv = 799.9998657973122
write1_ns = 0.7326161235083362
write1_margin_mv = 424.3872915574975
write1_held_mv = 799.4460149179579
margin_mv = 416.5885342842397
read0_ns = 5.67843697139466
read_held0_mv = 799.9998658030654
read_q0_mv = 58.862284645161026
read_held1_mv = 799.4460147443874
read_q1_mv = 799.9999730256784
halfselect_qb_mv = 81.94861792242538
halfselect_duty_max = 0.999451152049005
halfselect_held1_mv = 799.4460147596674
snm0_mv = 457.431820315092
snm1_mv = 241.21018666501914
leak_q1_pa = 0.015145436987884509
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.2976035790062337

[nominal.ff]
write0_ns = 0.26252535734435334
write0_margin_mv = 417.5901965432245
write0_held_mv = 799.9998502876429
write1_ns = 0.5827594826483846
write1_margin_mv = 409.51007800497985
write1_held_mv = 799.7288953758483
margin_mv = 409.51007800497985
read0_ns = 2.177181858494535
read_held0_mv = 799.999850293567
read_q0_mv = 65.42314982394645
read_held1_mv = 799.7288953048138
read_q1_mv = 799.99989260071
halfselect_qb_mv = 83.38117255651908
halfselect_duty_max = 0.996920233592391
halfselect_held1_mv = 799.7288953617008
snm0_mv = 462.3476895724386
snm1_mv = 185.41280908868194
leak_q1_pa = 0.4158542000337606
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 1.3087815390998851

[nominal.sf]
write0_ns = 0.22068163051578615
write0_margin_mv = 417.8073401881815
write0_held_mv = 799.9978261255936
write1_ns = 0.5646021107622659
write1_margin_mv = 424.0038799614998
write1_held_mv = 799.9514015968383
margin_mv = 417.8073401881815
read0_ns = 1.6724055323717693
read_held0_mv = 799.9978261830261
read_q0_mv = 43.207821525804604
read_held1_mv = 799.9514006611658
read_q1_mv = 799.9983991556251
halfselect_qb_mv = 81.31014049434339
halfselect_duty_max = 0.998620587401092
halfselect_held1_mv = 799.9514016868912
snm0_mv = 396.66608306527314
snm1_mv = 202.73406693533218
leak_q1_pa = 0.5234859854624796
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.9707516273836745

[nominal.fs]
write0_ns = 0.7588304108794031
write0_margin_mv = 409.8668312514753
write0_held_mv = 799.9999907828904
write1_ns = 0.7940087159330318
write1_margin_mv = 395.9700874098737
write1_held_mv = 794.7896773528353
margin_mv = 395.9700874098737
read0_ns = 8.968865656610191
read_held0_mv = 799.9999907831739
read_q0_mv = 61.969786753610386
read_held1_mv = 794.7896770094201
read_q1_mv = 799.9999981356151
halfselect_qb_mv = 220.4391534391536
halfselect_duty_max = 0.9256993001326919
halfselect_held1_mv = 794.7896791352304
snm0_mv = 387.4817302988332
snm1_mv = 84.07617282811434
leak_q1_pa = 0.018293743256347916
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07840205342472882

[fault_snm1_mv]
tt = 181.1657258288508
ss = 211.91000417152108
ff = 144.4354995826802
sf = 200.1660467179265
fs = 32.12652166778515
