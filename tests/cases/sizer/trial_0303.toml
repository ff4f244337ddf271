# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 303
batch = 18
seed = 1
tier = 2
area_um2 = 6.25625
width_nm = 5005
height_nm = 1250
deck = 3
place = 3

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 260
l3 = 200
l4 = 345
l5 = 200
w3 = 445
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 423.95282065262336
misses = 0
mean = 442.3919073894423
sigma = 11.256962147728169

[screen.rows."hold_snm1@ss"]
worst = 228.36967306228925
misses = 0
mean = 255.59951070193043
sigma = 10.743784254311851

[screen.rows."read_held0@ss"]
worst = 799.9997013042178
misses = 0
mean = 799.9998234135733
sigma = 5.119170400292704e-05

[screen.rows."read_held1@ss"]
worst = 799.4028068030168
misses = 0
mean = 799.6110568496936
sigma = 0.0983493058836888

[screen.rows."write_t0@ss"]
worst = 0.7883163676735112
misses = 0
mean = 0.5879870499081251
sigma = 0.0901431870133672

[screen.rows."write_t1@ss"]
worst = 0.7694990221936564
misses = 0
mean = 0.7320217052351824
sigma = 0.022380114803034822

[screen.rows."halfselect_held1@ss"]
worst = 799.402806823626
misses = 0
mean = 799.6110568617366
sigma = 0.09834930604097376

[screen.rows."halfselect_duty@ss"]
worst = 0.9959443798288703
misses = 0
mean = 0.9979254395778602
sigma = 0.000697335568835894
edge = 0.9958334328713525

[screen.rows."write_read_16x2@ss"]
worst = 414.3932031763863
misses = 0
mean = 415.3050308590698
sigma = 0.44111552604021237
read0_ns_mean = 6.506067326660876
read0_ns_sigma = 1.9960303353192714
edge = 12.49415833261869

[violations]
hold_snm0 = -3.049476862132866
hold_snm1 = -0.5911949961507397
read_held0 = -7.999975750880833
read_held1 = -7.974205185139194
write_t0 = -0.9844837604547737
write_t1 = -0.9847841311917631
halfselect_held1 = -7.974205185154352
halfselect_duty = -0.6097184279412027
write_read_16x2 = -2.972988180800212

[nominal]

[nominal.tt]
write0_ns = 0.38569133954762336
write0_margin_mv = 416.72109570027527
write0_held_mv = 799.9998115180096
write1_ns = 0.6322441957669582
write1_margin_mv = 424.2080260313955
write1_held_mv = 799.8477793807477
margin_mv = 416.72109570027527
read0_ns = 3.5314813346250133
read_held0_mv = 799.9998115266451
read_q0_mv = 63.24922685034896
read_held1_mv = 799.8477793459344
read_q1_mv = 799.9999693242135
halfselect_qb_mv = 77.39955689912213
halfselect_duty_max = 0.9991085072979331
halfselect_held1_mv = 799.8477793606427
snm0_mv = 446.59573898119015
snm1_mv = 239.77591957900097
leak_q1_pa = 0.06352839261591914
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.058985171129384

[nominal.ss]
write0_ns = 0.5715512739953308
write0_margin_mv = 415.31226637152173
write0_held_mv = 799.9998140691943
write1_ns = 0.7248701263673638
write1_margin_mv = 423.4647448263802
write1_held_mv = 799.6623223855829
margin_mv = 415.31226637152173
read0_ns = 5.682991255919546
read_held0_mv = 799.9998140790404
read_q0_mv = 59.55303163940901
read_held1_mv = 799.6623222919906
read_q1_mv = 799.9999829787843
halfselect_qb_mv = 77.65046436503135
halfselect_duty_max = 0.9983611926436424
halfselect_held1_mv = 799.6623222986663
snm0_mv = 442.7922696707576
snm1_mv = 258.5510671543247
leak_q1_pa = 0.015219813256917014
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.3088486842105262

[nominal.ff]
write0_ns = 0.25542309313192746
write0_margin_mv = 416.2757914284119
write0_held_mv = 799.9997922625786
write1_ns = 0.5816337247385661
write1_margin_mv = 410.509248275998
write1_held_mv = 799.8123499943314
margin_mv = 410.509248275998
read0_ns = 2.2921770836110085
read_held0_mv = 799.9997922718129
read_q0_mv = 67.03577627465495
read_held1_mv = 799.8123499251066
read_q1_mv = 799.9999167441086
halfselect_qb_mv = 78.12362154892814
halfselect_duty_max = 0.9984454913064837
halfselect_held1_mv = 799.812349961164
snm0_mv = 445.1604005134414
snm1_mv = 211.9781373003043
leak_q1_pa = 0.41452605237246587
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 1.3045944536801217

[nominal.sf]
write0_ns = 0.20616553449272423
write0_margin_mv = 416.4478153592924
write0_held_mv = 799.9975750132861
write1_ns = 0.568101037324297
write1_margin_mv = 422.9350903849233
write1_held_mv = 799.9633085934389
margin_mv = 416.4478153592924
read0_ns = 1.5573914241705324
read_held0_mv = 799.9975750880833
read_q0_mv = 45.058374053043444
read_held1_mv = 799.9633074515078
read_q1_mv = 799.9986632256508
halfselect_qb_mv = 77.18113628765252
halfselect_duty_max = 0.9989355942234397
halfselect_held1_mv = 799.9633081995458
snm0_mv = 386.57969903052356
snm1_mv = 210.29481773605744
leak_q1_pa = 0.5234593140890365
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9707070471490761

[nominal.fs]
write0_ns = 0.775811977261311
write0_margin_mv = 408.77181845657276
write0_held_mv = 799.9999846242691
write1_ns = 0.7607934404118453
write1_margin_mv = 397.2988180800212
write1_held_mv = 797.4205185155785
margin_mv = 397.2988180800212
read0_ns = 9.693479961496763
read_held0_mv = 799.9999846247404
read_q0_mv = 61.93222301978937
read_held1_mv = 797.4205185139194
read_q1_mv = 799.9999987983098
halfselect_qb_mv = 95.07660738714098
halfselect_duty_max = 0.9728718427941203
halfselect_held1_mv = 797.4205185154352
snm0_mv = 364.9476862132866
snm1_mv = 119.11949961507396
leak_q1_pa = 0.016222700266466106
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06952612131710617

[fault_snm1_mv]
tt = 189.1093740347245
ss = 219.88652301254976
ff = 153.84496752947155
sf = 206.17551154645935
fs = 52.381097403306626
