# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 166
batch = 10
seed = 1
tier = 2
area_um2 = 6.15785
width_nm = 5755
height_nm = 1070
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 175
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
worst = 421.4593436367594
misses = 0
mean = 437.4293347549185
sigma = 9.121634289714745

[screen.rows."hold_snm1@ss"]
worst = 226.0752130272655
misses = 0
mean = 253.67546050084727
sigma = 9.960486476713752

[screen.rows."read_held0@ss"]
worst = 799.9997086727336
misses = 0
mean = 799.99982580668
sigma = 4.990834524673415e-05

[screen.rows."read_held1@ss"]
worst = 799.3622836559325
misses = 0
mean = 799.582322040618
sigma = 0.10337307178064548

[screen.rows."write_t0@ss"]
worst = 0.8464013897237948
misses = 0
mean = 0.6636208264923519
sigma = 0.08385193334413885

[screen.rows."write_t1@ss"]
worst = 0.776374910497637
misses = 0
mean = 0.7381030450283467
sigma = 0.021400525218121125

[screen.rows."halfselect_held1@ss"]
worst = 799.3622836669775
misses = 0
mean = 799.5823220473546
sigma = 0.1033730719433607

[screen.rows."halfselect_duty@ss"]
worst = 0.9994298741221428
misses = 0
mean = 0.9999762447550893
sigma = 0.00011637645749220722
edge = 0.9996271153826126

[screen.rows."write_read_16x2@ss"]
worst = 416.99449193891405
misses = 0
mean = 417.8029225975956
sigma = 0.374395891309418
read0_ns_mean = 6.9429286494891205
read0_ns_sigma = 3.710037786507218
edge = 18.073042009010774

[violations]
hold_snm0 = -3.01050099135674
hold_snm1 = -0.4497486566923146
read_held0 = -7.99997472688299
read_held1 = -7.965792585082918
write_t0 = -0.9806332614468818
write_t1 = -0.9838916755356553
halfselect_held1 = -7.965792585098626
halfselect_duty = -0.5216249981373544
write_read_16x2 = -2.969323728551911

[nominal]

[nominal.tt]
write0_ns = 0.46724732016035375
write0_margin_mv = 419.5607993106329
write0_held_mv = 799.9998203281413
write1_ns = 0.6380383297608461
write1_margin_mv = 426.72935232202815
write1_held_mv = 799.8247229604007
margin_mv = 419.5607993106329
read0_ns = 3.5208291123913398
read_held0_mv = 799.999820333651
read_q0_mv = 50.45887115245224
read_held1_mv = 799.8247229541427
read_q1_mv = 799.9999937686858
halfselect_qb_mv = 81.66578702266384
halfselect_duty_max = 0.9995977468788624
halfselect_held1_mv = 799.8247229576588
snm0_mv = 431.97396896954393
snm1_mv = 234.57827010996263
leak_q1_pa = 0.027023996647217163
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8758481678520226

[nominal.ss]
write0_ns = 0.6434755341425635
write0_margin_mv = 417.83035672970954
write0_held_mv = 799.9998164858238
write1_ns = 0.7316854278948313
write1_margin_mv = 426.0555523952998
write1_held_mv = 799.6360362648791
margin_mv = 417.83035672970954
read0_ns = 5.367952052138023
read_held0_mv = 799.9998164919789
read_q0_mv = 49.61571813405374
read_held1_mv = 799.6360362119125
read_q1_mv = 799.9999894760107
halfselect_qb_mv = 81.13020555969757
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360362181591
snm0_mv = 437.60722455226596
snm1_mv = 256.4442750993501
leak_q1_pa = 0.017856850438417726
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.708887746710526

[nominal.ff]
write0_ns = 0.35544375839082143
write0_margin_mv = 419.66278589152785
write0_held_mv = 799.9998099035178
write1_ns = 0.5922408629051432
write1_margin_mv = 410.9590200430372
write1_held_mv = 799.7760808600502
margin_mv = 410.9590200430372
read0_ns = 2.495016984494086
read_held0_mv = 799.9998099082798
read_q0_mv = 51.12050059127726
read_held1_mv = 799.7760808566123
read_q1_mv = 799.9999956802126
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9984290348365903
halfselect_held1_mv = 799.7760808591521
snm0_mv = 420.9489208058268
snm1_mv = 201.9900342598783
leak_q1_pa = 0.044270620975455914
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13932905199096465

[nominal.sf]
write0_ns = 0.2638873439934919
write0_margin_mv = 419.67253451137015
write0_held_mv = 799.9974726251061
write1_ns = 0.5722591554140877
write1_margin_mv = 426.08306432277476
write1_held_mv = 799.9632534720067
margin_mv = 419.67253451137015
read0_ns = 1.9590041790095114
read_held0_mv = 799.997472688299
read_q0_mv = 41.36850908693665
read_held1_mv = 799.963253333164
read_q1_mv = 799.9998494501557
halfselect_qb_mv = 81.54191276564633
halfselect_duty_max = 0.9997249674052
halfselect_held1_mv = 799.9632534334544
snm0_mv = 387.5655558053687
snm1_mv = 244.3384458523925
leak_q1_pa = 0.14903187597848852
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27636587671369484

[nominal.fs]
write0_ns = 0.968336927655912
write0_margin_mv = 412.7929586555702
write0_held_mv = 799.9999868084965
write1_ns = 0.8054162232172359
write1_margin_mv = 396.9323728551911
write1_held_mv = 796.5792585077689
margin_mv = 396.9323728551911
read0_ns = 8.223150788837629
read_held0_mv = 799.9999868087216
read_q0_mv = 47.950394019011085
read_held1_mv = 796.5792585082918
read_q1_mv = 799.9999995246218
halfselect_qb_mv = 112.66694819819828
halfselect_duty_max = 0.9640624998137355
halfselect_held1_mv = 796.5792585098626
snm0_mv = 361.05009913567403
snm1_mv = 104.97486566923146
leak_q1_pa = 0.01440430348782773
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.0617327333048343

[fault_snm1_mv]
tt = 155.36051751207884
ss = 194.44074501075616
ff = 110.52366911962042
sf = 229.42473982236987
fs = 15.5611781993104
