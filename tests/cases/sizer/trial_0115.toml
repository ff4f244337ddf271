# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 115
batch = 7
seed = 1
tier = 1
area_um2 = 6.066450000000001
width_nm = 5185
height_nm = 1170
deck = 0
place = 2
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 325
l3 = 215
l4 = 190
l5 = 290
w3 = 810
w5 = 565

[violations]
hold_snm0 = -2.4070758788199855
hold_snm1 = -1.2230366292796127
read_held0 = -7.999798248662623
read_held1 = -7.981895975202569
write_t0 = 0.96
write_t1 = -0.9831639824304866
halfselect_held1 = -7.981895975220532
halfselect_duty = -0.8715088078230615
write_read_16x2 = 3.81102041303527

[nominal]

[nominal.tt]
write0_ns = 0.43969896820427046
write0_margin_mv = 420.9604360948998
write0_held_mv = 799.9989108455334
write1_ns = 0.632516072139822
write1_margin_mv = 423.3511158611992
write1_held_mv = 799.8568133694318
margin_mv = 420.9604360948998
read0_ns = 18.54835104234475
read_held0_mv = 799.9989108880059
read_q0_mv = 53.98435264225612
read_held1_mv = 799.8568133445805
read_q1_mv = 799.9999647378031
halfselect_qb_mv = 91.49099642537988
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8568133700071
snm0_mv = 418.34662102647195
snm1_mv = 268.6318156321075
leak_q1_pa = 0.07239890111032654
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.346449554437354

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -281.102041303527
write0_held_mv = 799.99923667835
write1_ns = 0.5807809301565783
write1_margin_mv = 422.46070984626925
write1_held_mv = 799.5911427017531
margin_mv = -281.102041303527
read0_ns = 42.125000000000014
read_held0_mv = 799.9992362573827
read_q0_mv = 49.273678043569944
read_held1_mv = 799.5911426028721
read_q1_mv = 799.9999477540764
halfselect_qb_mv = 88.63688138256094
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5911426406391
snm0_mv = 417.41975869338853
snm1_mv = 256.7641282801104
leak_q1_pa = 0.04085859255098523
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.19662588792423

[nominal.ff]
write0_ns = 0.32354096389560816
write0_margin_mv = 419.99235226406614
write0_held_mv = 799.9984342053924
write1_ns = 0.5909110580207653
write1_margin_mv = 410.4886677201205
write1_held_mv = 799.8564265283366
margin_mv = 410.4886677201205
read0_ns = 2.664968875693333
read_held0_mv = 799.9984342673641
read_q0_mv = 58.64528021046265
read_held1_mv = 799.856426512889
read_q1_mv = 799.9999735979866
halfselect_qb_mv = 95.4520612624311
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8564265326947
snm0_mv = 418.2310589327848
snm1_mv = 275.2906763416441
leak_q1_pa = 0.13043103923304766
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.4104916766359592

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -90.31625685575261
write0_held_mv = 799.9798324360153
write1_ns = 0.412763425823087
write1_margin_mv = 422.2268454922745
write1_held_mv = 799.9709353045623
margin_mv = -90.31625685575261
read0_ns = 42.125000000000014
read_held0_mv = 799.9798248662623
read_q0_mv = 46.65615719644031
read_held1_mv = 799.9709349691185
read_q1_mv = 799.9994055440123
halfselect_qb_mv = 91.92633723282943
halfselect_duty_max = 0.9990508807823062
halfselect_held1_mv = 799.9709354666018
snm0_mv = 300.70758788199856
snm1_mv = 220.09394331213284
leak_q1_pa = 0.30951434991377536
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5739658318582577

[nominal.fs]
write0_ns = 0.8148238824392351
write0_margin_mv = 412.92226292832726
write0_held_mv = 799.9999407962441
write1_ns = 0.8418008784756665
write1_margin_mv = 397.77881299103313
write1_held_mv = 798.1895975234393
margin_mv = 397.77881299103313
read0_ns = 6.949936493930707
read_held0_mv = 799.9999407974271
read_q0_mv = 46.118175293677204
read_held1_mv = 798.1895975202569
read_q1_mv = 799.9999974757776
halfselect_qb_mv = 94.41541135573587
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.1895975220532
snm0_mv = 412.0200638929776
snm1_mv = 182.30366292796126
leak_q1_pa = 0.02125903619809577
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.09111016114343067

[fault_snm1_mv]
tt = 200.44874335508126
ss = 214.2643943665438
ff = 175.58619916797355
sf = 215.19602675663572
fs = 54.79718741007996
