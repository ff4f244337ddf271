# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 104
batch = 6
seed = 1
tier = 1
area_um2 = 6.408149999999999
width_nm = 5385
height_nm = 1190
deck = 1
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 280
l2 = 345
l3 = 280
l4 = 285
l5 = 350
w3 = 715
w5 = 740

[violations]
hold_snm0 = -2.1819109961664265
hold_snm1 = -1.385937955439826
read_held0 = -7.999765567014272
read_held1 = -7.986271592562319
write_t0 = 0.96
write_t1 = -0.9840205008515519
halfselect_held1 = -7.986271592589078
halfselect_duty = -0.8682209131717677
write_read_16x2 = 3.9309765941124253

[nominal]

[nominal.tt]
write0_ns = 98.0
write0_margin_mv = -293.09765941124255
write0_held_mv = 799.9983828381671
write1_ns = 0.5844368281835699
write1_margin_mv = 423.4579064933993
write1_held_mv = 799.8948844790768
margin_mv = -293.09765941124255
read0_ns = 42.125000000000014
read_held0_mv = 799.9983825770289
read_q0_mv = 52.486977239563885
read_held1_mv = 799.8948844171128
read_q1_mv = 799.9999262532982
halfselect_qb_mv = 79.53864523776328
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8948844615521
snm0_mv = 387.1293490567835
snm1_mv = 257.22119365915216
leak_q1_pa = 0.061892114697204015
peer_leak_pa = 0.03085606856828571
leak_ratio_q1 = 2.005832809200378

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -276.11987115191414
write0_held_mv = 799.9984971834782
write1_ns = 0.5216661479661013
write1_margin_mv = 422.5026115959497
write1_held_mv = 799.7617754197353
margin_mv = -276.11987115191414
read0_ns = 42.125000000000014
read_held0_mv = 799.9984956011374
read_q0_mv = 47.9743292745472
read_held1_mv = 799.7617753183316
read_q1_mv = 799.9998979023862
halfselect_qb_mv = 79.10688940275901
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7617753775924
snm0_mv = 379.38013353790217
snm1_mv = 245.95211082353472
leak_q1_pa = 0.036012859361278515
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 5.461810408616295

[nominal.ff]
write0_ns = 0.3390000684107175
write0_margin_mv = 421.26075631558854
write0_held_mv = 799.9981772037289
write1_ns = 0.5950390732668751
write1_margin_mv = 410.88220990877886
write1_held_mv = 799.865303609571
margin_mv = 410.88220990877886
read0_ns = 3.8746007655496015
read_held0_mv = 799.9981772947415
read_q0_mv = 56.972840325102304
read_held1_mv = 799.8653035604742
read_q1_mv = 799.9999431092004
halfselect_qb_mv = 80.35582779527456
halfselect_duty_max = 0.9999568704515696
halfselect_held1_mv = 799.8653035931932
snm0_mv = 395.7621762979023
snm1_mv = 267.71142048491646
leak_q1_pa = 0.10811165331026107
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.3402484897620471

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -134.72675990287652
write0_held_mv = 799.9765776412787
write1_ns = 0.3914919364674887
write1_margin_mv = 422.34992967151175
write1_held_mv = 799.9727462793005
margin_mv = -134.72675990287652
read0_ns = 42.125000000000014
read_held0_mv = 799.9765567014272
read_q0_mv = 45.666852602297695
read_held1_mv = 799.9727454239012
read_q1_mv = 799.9987877214253
halfselect_qb_mv = 79.81739644228796
halfselect_duty_max = 0.9987220913171768
halfselect_held1_mv = 799.9727462891547
snm0_mv = 278.19109961664265
snm1_mv = 198.5937955439826
leak_q1_pa = 0.2487250856664236
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.46123774467424616

[nominal.fs]
write0_ns = 0.8179835996849896
write0_margin_mv = 414.21314568151274
write0_held_mv = 799.9998871123546
write1_ns = 0.7989749574224021
write1_margin_mv = 398.2115115423979
write1_held_mv = 798.6271592940075
margin_mv = 398.2115115423979
read0_ns = 7.044065234253495
read_held0_mv = 799.9998871156047
read_q0_mv = 45.75812041566815
read_held1_mv = 798.6271592562318
read_q1_mv = 799.9999945376675
halfselect_qb_mv = 81.07435955565637
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.6271592589078
snm0_mv = 437.13758867972143
snm1_mv = 249.65506751697768
leak_q1_pa = 0.01919016161255893
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.08224386091430186

[fault_snm1_mv]
tt = 239.83114752518387
ss = 234.22461500332423
ff = 240.26018566906407
sf = 196.35629571031723
fs = 163.663221032152
