# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 205
batch = 12
seed = 1
tier = 2
area_um2 = 6.272950000000001
width_nm = 5755
height_nm = 1090
deck = 3
place = 0
refused = "tier 3 screen: write_t0@ss: 3 of 24 copies miss; write_read_16x2@ss: 3 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 200
l2 = 245
l3 = 285
l4 = 190
l5 = 210
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 433.9023683180625
misses = 0
mean = 455.200703521291
sigma = 10.135391068942722

[screen.rows."hold_snm1@ss"]
worst = 209.81764836817564
misses = 0
mean = 230.58275427700482
sigma = 8.55885476736312

[screen.rows."read_held0@ss"]
worst = 799.999571506943
misses = 0
mean = 799.999756311354
sigma = 7.53993573602095e-05

[screen.rows."read_held1@ss"]
worst = 799.1774638601131
misses = 0
mean = 799.4782000492468
sigma = 0.14204053111568157

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 3
mean = 12.866765125175466
sigma = 32.86954904700161

[screen.rows."write_t1@ss"]
worst = 0.8417823352453411
misses = 0
mean = 0.760137050583498
sigma = 0.038439028666472454

[screen.rows."halfselect_held1@ss"]
worst = 799.1774639441992
misses = 0
mean = 799.4782000780856
sigma = 0.1420405345212359

[screen.rows."halfselect_duty@ss"]
worst = 0.9983050841838121
misses = 0
mean = 0.99943342533273
sigma = 0.0004952733556211611
edge = 0.9979476052658666

[screen.rows."write_read_16x2@ss"]
worst = -193.73529259050449
misses = 3
mean = 338.28883845832837
sigma = 184.67520410640893

[violations]
hold_snm0 = -2.9729627378388046
hold_snm1 = -0.6604261679432843
read_held0 = -7.999945407829277
read_held1 = -7.972998643091106
write_t0 = -0.9802980687758688
write_t1 = -0.9826831590488422
halfselect_held1 = -7.9729986431355435
halfselect_duty = -0.6840634503811593
write_read_16x2 = -2.9709321074660964

[nominal]

[nominal.tt]
write0_ns = 0.48289539550514426
write0_margin_mv = 418.8756096513776
write0_held_mv = 799.9996692652687
write1_ns = 0.6433950727298452
write1_margin_mv = 426.5747302686225
write1_held_mv = 799.8322911316905
margin_mv = 418.8756096513776
read0_ns = 3.586440656120388
read_held0_mv = 799.9996692750226
read_q0_mv = 49.66608350011385
read_held1_mv = 799.8322910002548
read_q1_mv = 799.9999619896118
halfselect_qb_mv = 91.73796235945909
halfselect_duty_max = 0.9991914052516222
halfselect_held1_mv = 799.8322910294744
snm0_mv = 462.9728774614247
snm1_mv = 229.9841287736692
leak_q1_pa = 0.032856158441220584
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.0648686258019564

[nominal.ss]
write0_ns = 0.6840845571255532
write0_margin_mv = 417.13883128710336
write0_held_mv = 799.9997422662271
write1_ns = 0.7542524373018864
write1_margin_mv = 425.8730825491365
write1_held_mv = 799.5529520706488
margin_mv = 417.13883128710336
read0_ns = 11.488721124084549
read_held0_mv = 799.9997422741784
read_q0_mv = 46.631279094223274
read_held1_mv = 799.5529518817021
read_q1_mv = 799.999943200016
halfselect_qb_mv = 89.24125514403299
halfselect_duty_max = 0.9994529532268643
halfselect_held1_mv = 799.5529519220319
snm0_mv = 453.59767950201626
snm1_mv = 232.24868827998282
leak_q1_pa = 0.020907361331611533
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 3.171650853131655

[nominal.ff]
write0_ns = 0.34753429902165145
write0_margin_mv = 418.9892197777397
write0_held_mv = 799.9995470551462
write1_ns = 0.5932332938018874
write1_margin_mv = 411.0566367531507
write1_held_mv = 799.826241856106
margin_mv = 411.0566367531507
read0_ns = 2.4627360633965623
read_held0_mv = 799.9995470683949
read_q0_mv = 53.194908372727475
read_held1_mv = 799.8262418213078
read_q1_mv = 799.9999713690736
halfselect_qb_mv = 95.61347895578058
halfselect_duty_max = 0.9989915834739804
halfselect_held1_mv = 799.8262418477182
snm0_mv = 469.8935682356701
snm1_mv = 219.63771340575397
leak_q1_pa = 0.05550165441652397
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.17467550089418604

[nominal.sf]
write0_ns = 0.26807196441146175
write0_margin_mv = 419.18539471278666
write0_held_mv = 799.9945406128141
write1_ns = 0.5692142824819229
write1_margin_mv = 425.8729673408906
write1_held_mv = 799.9669889885155
margin_mv = 419.18539471278666
read0_ns = 3.9871374172022485
read_held0_mv = 799.9945407829277
read_q0_mv = 43.10289666534748
read_held1_mv = 799.9669886007634
read_q1_mv = 799.9991523255294
halfselect_qb_mv = 91.9417583776432
halfselect_duty_max = 0.9975747661665082
halfselect_held1_mv = 799.966989483838
snm0_mv = 357.29627378388045
snm1_mv = 196.39522039200992
leak_q1_pa = 0.1705272601809132
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.31622708534035315

[nominal.fs]
write0_ns = 0.985096561206559
write0_margin_mv = 412.1800808850512
write0_held_mv = 799.999979989239
write1_ns = 0.8658420475578907
write1_margin_mv = 397.09321074660966
write1_held_mv = 797.2998615928267
margin_mv = 397.09321074660966
read0_ns = 8.094082607211718
read_held0_mv = 799.9999799895493
read_q0_mv = 44.23212905464464
read_held1_mv = 797.2998643091106
read_q1_mv = 799.999997351406
halfselect_qb_mv = 104.78659611992954
halfselect_duty_max = 0.980306345038116
halfselect_held1_mv = 797.2998643135544
snm0_mv = 439.46422996706724
snm1_mv = 126.04261679432844
leak_q1_pa = 0.01306292418399107
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05598396448068752

[fault_snm1_mv]
tt = 133.41295567905954
ss = 164.18412702588546
ff = 94.9497144473375
sf = 186.51875675559737
fs = 2.1685700964838747e-07
