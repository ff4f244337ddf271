# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 148
batch = 9
seed = 1
tier = 1
area_um2 = 5.687050000000001
width_nm = 5315
height_nm = 1070
deck = 0
place = 3
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 185
l2 = 235
l3 = 215
l4 = 255
l5 = 180
w3 = 445
w5 = 740

[violations]
hold_snm0 = -3.4265495506474064
hold_snm1 = -0.07663357252322982
read_held0 = -7.999972711545569
read_held1 = -7.931744964259588
write_t0 = -0.9919070990387366
write_t1 = -0.985791701158648
halfselect_held1 = 7.99999987584336
halfselect_duty = 0.3050718205571179
write_read_16x2 = -2.9655119815489757

[nominal]

[nominal.tt]
write0_ns = 0.21977041254835505
write0_margin_mv = 416.68637159856416
write0_held_mv = 799.9998268551303
write1_ns = 0.6022523441018421
write1_margin_mv = 423.3337943149663
write1_held_mv = 799.8220011471019
margin_mv = 416.68637159856416
read0_ns = 1.506653990850623
read_held0_mv = 799.9998268631581
read_q0_mv = 66.83922414188798
read_held1_mv = 799.8220008704906
read_q1_mv = 799.9997579113478
halfselect_qb_mv = 81.69894640998965
halfselect_duty_max = 0.9985652789473534
halfselect_held1_mv = 799.8220010016486
snm0_mv = 484.3244460477095
snm1_mv = 204.03411225614622
leak_q1_pa = 0.3949037277739542
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 12.799555817941581

[nominal.ss]
write0_ns = 0.34153953445971474
write0_margin_mv = 416.1791174015824
write0_held_mv = 799.9998095756591
write1_ns = 0.6693768658589079
write1_margin_mv = 422.64901776308074
write1_held_mv = 799.6687218830511
margin_mv = 416.1791174015824
read0_ns = 2.1652052154927475
read_held0_mv = 799.9998095824591
read_q0_mv = 54.858889461715634
read_held1_mv = 799.6687217603088
read_q1_mv = 799.9998587063785
halfselect_qb_mv = 80.79638698443797
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.668721838991
snm0_mv = 473.81469181078404
snm1_mv = 228.65346714491156
leak_q1_pa = 0.09312862980781489
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 14.127863945130677

[nominal.ff]
write0_ns = 0.13649795255284225
write0_margin_mv = 415.3421946095188
write0_held_mv = 799.999821413775
write1_ns = 0.546204783897096
write1_margin_mv = 409.4829007601084
write1_held_mv = 799.6982382017961
margin_mv = 409.4829007601084
read0_ns = 1.1010657137813098
read_held0_mv = 799.9998214226205
read_q0_mv = 77.79252588936255
read_held1_mv = 799.6982378137969
read_q1_mv = 799.9995640762277
halfselect_qb_mv = 84.11245433476064
halfselect_duty_max = 0.9953348590061069
halfselect_held1_mv = 799.6982380424295
snm0_mv = 487.0433635731716
snm1_mv = 169.88713583586508
leak_q1_pa = 1.6896100404201198
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 5.3175328185012

[nominal.sf]
write0_ns = 0.11736591310342526
write0_margin_mv = 415.2116109772503
write0_held_mv = 799.9972711368382
write1_ns = 0.5258834903568044
write1_margin_mv = 422.3181075970323
write1_held_mv = 799.9594348732793
margin_mv = 415.2116109772503
read0_ns = 0.8930303702313864
read_held0_mv = 799.9972711545569
read_q0_mv = 22.49747023061241
read_held1_mv = 799.9594282680655
read_q1_mv = 799.9925632505345
halfselect_qb_mv = 81.51557175731298
halfselect_duty_max = 0.9973621973767877
halfselect_held1_mv = 799.959432763816
snm0_mv = 402.65495506474065
snm1_mv = 179.80636049776618
leak_q1_pa = 2.5271991530712024
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.686434324309816

[nominal.fs]
write0_ns = 0.40464504806316803
write0_margin_mv = 413.38389324348543
write0_held_mv = 799.9999875843764
write1_ns = 0.7104149420676009
write1_margin_mv = 396.5511981548976
write1_held_mv = 793.1744885031974
margin_mv = 396.5511981548976
read0_ns = 2.7860244715034526
read_held0_mv = 799.9999875846634
read_q0_mv = 64.27972329339049
read_held1_mv = 793.1744964259588
read_q1_mv = 799.9999881229078
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8813928179442883
halfselect_held1_mv = -799.999987584336
snm0_mv = 414.07102664515287
snm1_mv = 67.66335725232298
leak_q1_pa = 0.09027978017939198
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.3869133691429846

[fault_snm1_mv]
tt = 132.09318198042993
ss = 177.65681531340414
ff = 81.26476343119927
sf = 173.2870985206415
fs = 6.908258444471264e-07
