# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 10
batch = 0
seed = 1
tier = 1
area_um2 = 6.938200000000001
width_nm = 6140
height_nm = 1130
deck = 1
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 715
l1 = 230
l2 = 160
l3 = 255
l4 = 285
l5 = 255
w3 = 1160
w5 = 880

[violations]
hold_snm0 = -2.65106622301589
hold_snm1 = -1.0986231169353005
read_held0 = -7.999912889735741
read_held1 = -7.984636808106762
write_t0 = 0.96
write_t1 = -0.9843560910152007
halfselect_held1 = -7.98463680818332
halfselect_duty = -0.8446890646070238
write_read_16x2 = 3.7322345529776295

[nominal]

[nominal.tt]
write0_ns = 0.2771186027608472
write0_margin_mv = 416.2842773910588
write0_held_mv = 799.9994119580005
write1_ns = 0.6301854374072633
write1_margin_mv = 428.2224267481929
write1_held_mv = 799.8826815720447
margin_mv = 416.2842773910588
read0_ns = 1.8580426007640796
read_held0_mv = 799.9994119989284
read_q0_mv = 67.70258190809419
read_held1_mv = 799.8826813572688
read_q1_mv = 799.9997642092922
halfselect_qb_mv = 79.62702279759581
halfselect_duty_max = 0.9994981037452817
halfselect_held1_mv = 799.882681509615
snm0_mv = 438.26269550270337
snm1_mv = 226.05731790458498
leak_q1_pa = 0.29558885721037154
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 9.5805782800596

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -273.22345529776294
write0_held_mv = 799.999391427536
write1_ns = 0.6189856292900515
write1_margin_mv = 427.8824377309385
write1_held_mv = 799.7352528777966
margin_mv = -273.22345529776294
read0_ns = 42.125000000000014
read_held0_mv = 799.999391240173
read_q0_mv = 47.276684621004705
read_held1_mv = 799.7352527048373
read_q1_mv = 799.9998345113399
halfselect_qb_mv = 79.21986741663324
halfselect_duty_max = 0.9995812391862273
halfselect_held1_mv = 799.7352528213979
snm0_mv = 419.70579094714117
snm1_mv = 226.9556636856309
leak_q1_pa = 0.08227424817819351
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 12.481225020148358

[nominal.ff]
write0_ns = 0.18244700886382859
write0_margin_mv = 415.05697618110077
write0_held_mv = 799.9993882063435
write1_ns = 0.5709957898526881
write1_margin_mv = 410.8712517184413
write1_held_mv = 799.8553506786634
margin_mv = 410.8712517184413
read0_ns = 1.1210813303732152
read_held0_mv = 799.9993882681398
read_q0_mv = 91.78935225197668
read_held1_mv = 799.8553504130401
read_q1_mv = 799.999628808111
halfselect_qb_mv = 80.40635422780177
halfselect_duty_max = 0.9992878474295139
halfselect_held1_mv = 799.8553506323333
snm0_mv = 456.3671410943613
snm1_mv = 222.98198817536584
leak_q1_pa = 1.0845085680194488
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 3.413160294049403

[nominal.sf]
write0_ns = 0.14789226138749356
write0_margin_mv = 417.91083211352975
write0_held_mv = 799.9912887401193
write1_ns = 0.4402434923672729
write1_margin_mv = 427.580496663411
write1_held_mv = 799.9665036102788
margin_mv = 417.91083211352975
read0_ns = 14.477789818015609
read_held0_mv = 799.9912889735741
read_q0_mv = 34.97883130375016
read_held1_mv = 799.9664999393827
read_q1_mv = 799.9949863413748
halfselect_qb_mv = 79.80247761952731
halfselect_duty_max = 0.9963689064607024
halfselect_held1_mv = 799.9665037211917
snm0_mv = 325.10662230158897
snm1_mv = 169.86231169353005
leak_q1_pa = 1.6268527323892723
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.0168484340606976

[nominal.fs]
write0_ns = 0.5997679664179643
write0_margin_mv = 412.5014621548716
write0_held_mv = 799.9999588400137
write1_ns = 0.7821954492399641
write1_margin_mv = 396.0051291095597
write1_held_mv = 798.4636808647624
margin_mv = 396.0051291095597
read0_ns = 3.419805968711728
read_held0_mv = 799.9999588410539
read_q0_mv = 47.06763771102548
read_held1_mv = 798.4636808106762
read_q1_mv = 799.9999873721879
halfselect_qb_mv = 82.5148782687106
halfselect_duty_max = 0.9978705272078514
halfselect_held1_mv = 798.463680818332
snm0_mv = 465.50401868240084
snm1_mv = 186.06061660247738
leak_q1_pa = 0.05967687281838163
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.25575804323179

[fault_snm1_mv]
tt = 200.86545400918075
ss = 210.81022190469304
ff = 182.64078229691475
sf = 167.29724071349574
fs = 99.01530430428087
