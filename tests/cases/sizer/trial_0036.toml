# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 36
batch = 2
seed = 1
tier = 1
area_um2 = 6.1998999999999995
width_nm = 5210
height_nm = 1190
deck = 1
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 665
l1 = 290
l2 = 325
l3 = 300
l4 = 285
l5 = 335
w3 = 470
w5 = 740

[violations]
hold_snm0 = -2.2835581859334635
hold_snm1 = -1.0368929620444727
read_held0 = -7.99981285376362
read_held1 = -7.98552666830106
write_t0 = 0.96
write_t1 = -0.9853721132093756
halfselect_held1 = -7.985526668423514
halfselect_duty = -0.8361174510270353
write_read_16x2 = 3.6557162364864615

[nominal]

[nominal.tt]
write0_ns = 0.24015431661102227
write0_margin_mv = 419.41732012890964
write0_held_mv = 799.9987420037914
write1_ns = 0.5729953353244781
write1_margin_mv = 422.82861546133313
write1_held_mv = 799.8799160755175
margin_mv = 419.41732012890964
read0_ns = 18.552885903142965
read_held0_mv = 799.9987421295493
read_q0_mv = 74.19561542419473
read_held1_mv = 799.8799156399559
read_q1_mv = 799.9995900071846
halfselect_qb_mv = 79.54643019382199
halfselect_duty_max = 0.999570525251329
halfselect_held1_mv = 799.8799158854429
snm0_mv = 399.50774281182265
snm1_mv = 229.07313157838763
leak_q1_pa = 0.30206187943079627
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 9.789830391525191

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -265.57162364864615
write0_held_mv = 799.9988464682103
write1_ns = 0.5345757637602162
write1_margin_mv = 422.08705390743796
write1_held_mv = 799.7195504950835
margin_mv = -265.57162364864615
read0_ns = 42.125000000000014
read_held0_mv = 799.9988452677674
read_q0_mv = 59.77368334441475
read_held1_mv = 799.7195501948157
read_q1_mv = 799.999705502422
halfselect_qb_mv = 79.21133656369884
halfselect_duty_max = 0.9993759747594595
halfselect_held1_mv = 799.7195503814763
snm0_mv = 390.6357078815116
snm1_mv = 226.75304946797732
leak_q1_pa = 0.0987529415024517
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 14.980840776494547

[nominal.ff]
write0_ns = 0.16601767437219905
write0_margin_mv = 417.58704511394717
write0_held_mv = 799.9985621078264
write1_ns = 0.5638467857314424
write1_margin_mv = 409.8203740235945
write1_held_mv = 799.8595014456399
margin_mv = 409.8203740235945
read0_ns = 1.3328019894532162
read_held0_mv = 799.998562257347
read_q0_mv = 83.98592993760545
read_held1_mv = 799.8595008758915
read_q1_mv = 799.9993966663707
halfselect_qb_mv = 80.29589576346804
halfselect_duty_max = 0.9995289565995336
halfselect_held1_mv = 799.8595012225541
snm0_mv = 409.86837502287864
snm1_mv = 230.5393606957619
leak_q1_pa = 0.9234552385992952
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 2.9062920254248676

[nominal.sf]
write0_ns = 0.13890676544198932
write0_margin_mv = 205.20385835807934
write0_held_mv = 799.9812851690498
write1_ns = 0.37497212272307934
write1_margin_mv = 421.55892038818456
write1_held_mv = 799.9624622352898
margin_mv = 205.20385835807934
read0_ns = 28.79054982906071
read_held0_mv = 799.981285376362
read_q0_mv = 31.37492881546955
read_held1_mv = 799.9624550566076
read_q1_mv = 799.9917057351108
halfselect_qb_mv = 79.72464593011932
halfselect_duty_max = 0.9955117451027036
halfselect_held1_mv = 799.9624608688018
snm0_mv = 288.3558185933463
snm1_mv = 163.68929620444726
leak_q1_pa = 1.4729800577154375
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.731505742376043

[nominal.fs]
write0_ns = 0.4032496319052896
write0_margin_mv = 415.3158665544352
write0_held_mv = 799.9999139195007
write1_ns = 0.7313943395312208
write1_margin_mv = 397.09065626273554
write1_held_mv = 798.5526668973838
margin_mv = 397.09065626273554
read0_ns = 2.526142095249412
read_held0_mv = 799.9999139239987
read_q0_mv = 65.75122277866058
read_held1_mv = 798.552666830106
read_q1_mv = 799.9999768895375
halfselect_qb_mv = 81.49172136038192
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.5526668423514
snm0_mv = 459.4162313252076
snm1_mv = 233.0124597189358
leak_q1_pa = 0.06739196280042814
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.2888227167640402

[fault_snm1_mv]
tt = 218.07743981315224
ss = 218.3873086171797
ff = 214.84499845820096
sf = 162.148128376487
fs = 157.6803805035453
