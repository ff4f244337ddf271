# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 120
batch = 7
seed = 1
tier = 2
area_um2 = 6.279000000000001
width_nm = 5460
height_nm = 1150
deck = 1
place = 3

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 200
l2 = 245
l3 = 340
l4 = 190
l5 = 195
w3 = 625
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 451.8172959975104
misses = 0
mean = 473.0711994471556
sigma = 9.935931626185877

[screen.rows."hold_snm1@ss"]
worst = 193.07071847832108
misses = 0
mean = 215.87511196150405
sigma = 8.997472416300209

[screen.rows."read_held0@ss"]
worst = 799.999690778436
misses = 0
mean = 799.9998273904026
sigma = 5.427298198274457e-05

[screen.rows."read_held1@ss"]
worst = 799.0666343702184
misses = 0
mean = 799.4202550766711
sigma = 0.1636446098656411

[screen.rows."write_t0@ss"]
worst = 0.8573107253346581
misses = 0
mean = 0.6568032314595489
sigma = 0.09109649367550879

[screen.rows."write_t1@ss"]
worst = 0.837702178583811
misses = 0
mean = 0.7655996037303842
sigma = 0.03459407750878074

[screen.rows."halfselect_held1@ss"]
worst = 799.0666345530226
misses = 0
mean = 799.4202551291818
sigma = 0.16364469790760172

[screen.rows."halfselect_duty@ss"]
worst = 0.9954075766727328
misses = 0
mean = 0.9976412730369096
sigma = 0.0007339105912575013
edge = 0.9954395412631372

[screen.rows."write_read_16x2@ss"]
worst = 415.4606073028633
misses = 0
mean = 416.2548779592378
sigma = 0.37780210177617296
read0_ns_mean = 6.542743862311663
read0_ns_sigma = 3.164792967553969
edge = 16.03712276497357

[violations]
hold_snm0 = -3.19771055054089
hold_snm1 = -0.36567766197847107
read_held0 = -7.9999603146190665
read_held1 = -7.958215585653601
write_t0 = -0.9817703759073046
write_t1 = -0.9827997761560578
halfselect_held1 = -7.958215586348425
halfselect_duty = -0.38746298006176905
write_read_16x2 = -2.9739142585878993

[nominal]

[nominal.tt]
write0_ns = 0.4485755531057354
write0_margin_mv = 417.8561192241178
write0_held_mv = 799.999760629784
write1_ns = 0.6403675882295374
write1_margin_mv = 425.21599404087794
write1_held_mv = 799.808575200042
margin_mv = 417.8561192241178
read0_ns = 3.5256622215097906
read_held0_mv = 799.999760636951
read_q0_mv = 51.681171690455244
read_held1_mv = 799.8085745564273
read_q1_mv = 799.9999185609751
halfselect_qb_mv = 91.97878696698768
halfselect_duty_max = 0.9982126895338297
halfselect_held1_mv = 799.8085746245396
snm0_mv = 483.64463219533576
snm1_mv = 210.34052318270042
leak_q1_pa = 0.042646441933413826
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.3821912994588517

[nominal.ss]
write0_ns = 0.6317282351434148
write0_margin_mv = 416.2556547887976
write0_held_mv = 799.9998169378747
write1_ns = 0.7498599722623851
write1_margin_mv = 424.4328502086203
write1_held_mv = 799.5067986577636
margin_mv = 416.2556547887976
read0_ns = 5.17266015166993
read_held0_mv = 799.99981694393
read_q0_mv = 48.82909295404703
read_held1_mv = 799.5067975576065
read_q1_mv = 799.9998885749576
halfselect_qb_mv = 89.73593990755015
halfselect_duty_max = 0.9979736572131515
halfselect_held1_mv = 799.5067976429907
snm0_mv = 471.7646708194706
snm1_mv = 217.89340291228706
leak_q1_pa = 0.026327030833162013
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.9927650618258355

[nominal.ff]
write0_ns = 0.32407565578655806
write0_margin_mv = 417.81773533076847
write0_held_mv = 799.9996675181524
write1_ns = 0.5902688784090202
write1_margin_mv = 410.8663422115534
write1_held_mv = 799.7866625819847
margin_mv = 410.8663422115534
read0_ns = 2.4483390472294246
read_held0_mv = 799.9996675279762
read_q0_mv = 55.09918899571678
read_held1_mv = 799.7866624138136
read_q1_mv = 799.9999331942516
halfselect_qb_mv = 96.0720668480605
halfselect_duty_max = 0.9975548582151532
halfselect_held1_mv = 799.7866624743294
snm0_mv = 492.1578465374517
snm1_mv = 193.63280116902283
leak_q1_pa = 0.07501399675036158
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.23608241090804866

[nominal.sf]
write0_ns = 0.2512275268533397
write0_margin_mv = 417.94787017636304
write0_held_mv = 799.9960313600101
write1_ns = 0.5660872111320572
write1_margin_mv = 424.24708166607263
write1_held_mv = 799.9640551104301
margin_mv = 417.94787017636304
read0_ns = 1.8097301650507802
read_held0_mv = 799.9960314619067
read_q0_mv = 42.19261693989401
read_held1_mv = 799.9640536308428
read_q1_mv = 799.9980590278885
halfselect_qb_mv = 91.99409970891288
halfselect_duty_max = 0.9959834152832627
halfselect_held1_mv = 799.9640556287219
snm0_mv = 379.771055054089
snm1_mv = 182.1866346909493
leak_q1_pa = 0.23984460251202933
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.4447674716679323

[nominal.fs]
write0_ns = 0.9114812046347698
write0_margin_mv = 411.0276882895955
write0_held_mv = 799.9999855407316
write1_ns = 0.8600111921971063
write1_margin_mv = 397.39142585878994
write1_held_mv = 795.8215623723152
margin_mv = 397.39142585878994
read0_ns = 8.158227281469237
read_held0_mv = 799.9999855408821
read_q0_mv = 45.93619168074387
read_held1_mv = 795.8215585653601
read_q1_mv = 799.9999947282652
halfselect_qb_mv = 131.36067019400363
halfselect_duty_max = 0.950646298006177
halfselect_held1_mv = 795.8215586348425
snm0_mv = 452.35046923864024
snm1_mv = 96.5677661978471
leak_q1_pa = 0.017407516400558265
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07460392395934784

[fault_snm1_mv]
tt = 122.43584642852109
ss = 158.17530304476892
ff = 79.3177590645014
sf = 173.90461890203343
fs = 2.6252361983694266e-07
