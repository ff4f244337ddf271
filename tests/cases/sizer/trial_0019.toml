# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 19
batch = 1
seed = 1
tier = 1
area_um2 = 6.812500000000001
width_nm = 6250
height_nm = 1090
deck = 0
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 660
l1 = 190
l2 = 200
l3 = 300
l4 = 190
l5 = 265
w3 = 1180
w5 = 1080

[violations]
hold_snm0 = -2.504945942783195
hold_snm1 = -0.935431707359011
read_held0 = -7.999873265818064
read_held1 = -7.980759061590871
write_t0 = 0.96
write_t1 = -0.9827971215010064
halfselect_held1 = -7.980759061772445
halfselect_duty = -0.7727181883007284
write_read_16x2 = 4.294398479683598

[nominal]

[nominal.tt]
write0_ns = 0.3245740763082541
write0_margin_mv = 418.03996286424456
write0_held_mv = 799.9993082700905
write1_ns = 0.6380373575036771
write1_margin_mv = 430.01401721498553
write1_held_mv = 799.8242269178561
margin_mv = 418.03996286424456
read0_ns = 2.1728245894543363
read_held0_mv = 799.9993083293097
read_q0_mv = 70.05805594314002
read_held1_mv = 799.8242267273785
read_q1_mv = 799.9995242956766
halfselect_qb_mv = 91.77803166689755
halfselect_duty_max = 0.9983960427343845
halfselect_held1_mv = 799.8242271441998
snm0_mv = 425.77650952141965
snm1_mv = 213.63540934406672
leak_q1_pa = 0.33711696585418655
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 10.926580627508471

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -329.4398479683598
write0_held_mv = 799.9994812483814
write1_ns = 0.6154325769483222
write1_margin_mv = 430.0182737779477
write1_held_mv = 799.4893165541531
margin_mv = -329.4398479683598
read0_ns = 42.125000000000014
read_held0_mv = 799.9994808449248
read_q0_mv = 57.94111443224681
read_held1_mv = 799.4893162565114
read_q1_mv = 799.9997381032545
halfselect_qb_mv = 89.7231980617808
halfselect_duty_max = 0.9978554574772716
halfselect_held1_mv = 799.4893164922412
snm0_mv = 419.89623908454246
snm1_mv = 218.0882124649987
leak_q1_pa = 0.07805207823508455
peer_leak_pa = 0.00659021448523589
leak_ratio_q1 = 11.843632465975915

[nominal.ff]
write0_ns = 0.22935495026166386
write0_margin_mv = 416.92062884455675
write0_held_mv = 799.9990209813566
write1_ns = 0.5773110128998269
write1_margin_mv = 410.548662747015
write1_held_mv = 799.8443536443822
margin_mv = 410.548662747015
read0_ns = 1.176941199209395
read_held0_mv = 799.9990210728064
read_q0_mv = 82.91514970917046
read_held1_mv = 799.8443532196579
read_q1_mv = 799.9990623155297
halfselect_qb_mv = 95.60487078264194
halfselect_duty_max = 0.9980764975771308
halfselect_held1_mv = 799.8443540209971
snm0_mv = 433.4352082070179
snm1_mv = 208.71058833540383
leak_q1_pa = 1.481768062465293
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 4.663413517362231

[nominal.sf]
write0_ns = 0.19280774125846456
write0_margin_mv = 390.4773098661205
write0_held_mv = 799.9873261917328
write1_ns = 0.4379434200393746
write1_margin_mv = 429.66980103983553
write1_held_mv = 799.9526543259417
margin_mv = 390.4773098661205
read0_ns = 18.730399718443934
read_held0_mv = 799.9873265818063
read_q0_mv = 35.597381799460926
read_held1_mv = 799.9526500138693
read_q1_mv = 799.9876405658888
halfselect_qb_mv = 91.9982064907953
halfselect_duty_max = 0.9891718188300729
halfselect_held1_mv = 799.9526626413805
snm0_mv = 310.4945942783195
snm1_mv = 153.5431707359011
leak_q1_pa = 2.2963503494625517
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.25837005274376

[nominal.fs]
write0_ns = 0.5854439237783051
write0_margin_mv = 414.6538192241047
write0_held_mv = 799.9999610650138
write1_ns = 0.8601439249496821
write1_margin_mv = 394.9695638412174
write1_held_mv = 798.0759019819861
margin_mv = 394.9695638412174
read0_ns = 3.301338874956002
read_held0_mv = 799.9999610665797
read_q0_mv = 58.2956900672742
read_held1_mv = 798.0759061590871
read_q1_mv = 799.9999791649432
halfselect_qb_mv = 95.55304428044288
halfselect_duty_max = 0.9956896547228098
halfselect_held1_mv = 798.0759061772445
snm0_mv = 472.9045372136046
snm1_mv = 187.4009920761138
leak_q1_pa = 0.055671535866620846
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.23859231230644593

[fault_snm1_mv]
tt = 179.32844774101162
ss = 193.24917578895776
ff = 159.26582386257644
sf = 150.2678739693023
fs = 57.46391651269108
