# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 298
batch = 18
seed = 1
tier = 2
area_um2 = 5.590750000000001
width_nm = 5225
height_nm = 1070
deck = 2
place = 2
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 210
l2 = 260
l3 = 215
l4 = 255
l5 = 200
w3 = 445
w5 = 870

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 429.35396467907236
misses = 0
mean = 448.776229129064
sigma = 8.856970276253742

[screen.rows."hold_snm1@ss"]
worst = 227.05255926237126
misses = 0
mean = 252.14556199810775
sigma = 9.204805010844664

[screen.rows."read_held0@ss"]
worst = 799.9996315970764
misses = 0
mean = 799.9997794668186
sigma = 6.481423169777837e-05

[screen.rows."read_held1@ss"]
worst = 799.4039287749757
misses = 0
mean = 799.6081165620626
sigma = 0.09681658038276347

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.657187329188852
sigma = 19.882048296784465

[screen.rows."write_t1@ss"]
worst = 0.7537437702964667
misses = 0
mean = 0.713831173076386
sigma = 0.02484901509607725

[screen.rows."halfselect_held1@ss"]
worst = 799.4039288044281
misses = 0
mean = 799.6081165808137
sigma = 0.0968165798738108

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -60.33929423261303
misses = 1
mean = 378.0382570840988
sigma = 113.99698873956451

[violations]
hold_snm0 = -3.1980595374869067
hold_snm1 = -0.4982768106178824
read_held0 = -7.999968042243231
read_held1 = -7.969439575613364
write_t0 = -0.9835491571565828
write_t1 = -0.984706270697269
halfselect_held1 = -7.969439575642788
halfselect_duty = -0.5731443659812208
write_read_16x2 = -2.9743133523624463

[nominal]

[nominal.tt]
write0_ns = 0.41488835772579336
write0_margin_mv = 418.24815330069254
write0_held_mv = 799.9997838940503
write1_ns = 0.6285861787500835
write1_margin_mv = 423.47146546684746
write1_held_mv = 799.8384788089586
margin_mv = 418.24815330069254
read0_ns = 3.4202564293039615
read_held0_mv = 799.999783900303
read_q0_mv = 50.221342683870944
read_held1_mv = 799.8384788168303
read_q1_mv = 799.9999794784137
halfselect_qb_mv = 81.50011087949623
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8384787808201
snm0_mv = 452.2264892027833
snm1_mv = 237.8612435589392
leak_q1_pa = 0.03646562218850846
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.181917854431981

[nominal.ss]
write0_ns = 0.584129343033954
write0_margin_mv = 416.6859841166382
write0_held_mv = 799.9997683977913
write1_ns = 0.7110792111971307
write1_margin_mv = 422.5987421500782
write1_held_mv = 799.6584429224242
margin_mv = 416.6859841166382
read0_ns = 6.2616608950199435
read_held0_mv = 799.9997684055458
read_q0_mv = 48.02871386001423
read_held1_mv = 799.6584429551577
read_q1_mv = 799.9999693164707
halfselect_qb_mv = 80.88954432297874
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6584429725374
snm0_mv = 448.7125140781783
snm1_mv = 254.26104352252133
leak_q1_pa = 0.022652886511043135
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 3.43650388986661

[nominal.ff]
write0_ns = 0.30595941426808615
write0_margin_mv = 418.2028934068788
write0_held_mv = 799.9997789428137
write1_ns = 0.585593400891824
write1_margin_mv = 410.17362086010365
write1_held_mv = 799.7924923254136
margin_mv = 410.17362086010365
read0_ns = 2.451813751380712
read_held0_mv = 799.9997789484848
read_q0_mv = 51.89337487929874
read_held1_mv = 799.7924923341459
read_q1_mv = 799.9999847497112
halfselect_qb_mv = 83.12668766028065
halfselect_duty_max = 0.9986817529425025
halfselect_held1_mv = 799.792492343281
snm0_mv = 446.5694381940596
snm1_mv = 206.74620016481964
leak_q1_pa = 0.06360450360842762
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.20017688920675564

[nominal.sf]
write0_ns = 0.2360690548674178
write0_margin_mv = 418.6423494664638
write0_held_mv = 799.9968041567583
write1_ns = 0.5634021388450208
write1_margin_mv = 422.53015063694187
write1_held_mv = 799.9650031354176
margin_mv = 418.6423494664638
read0_ns = 2.5105740787085153
read_held0_mv = 799.9968042243231
read_q0_mv = 37.66574768592462
read_held1_mv = 799.9650027213108
read_q1_mv = 799.9994746786851
halfselect_qb_mv = 81.5165820321239
halfselect_duty_max = 0.9994217520579696
halfselect_held1_mv = 799.9650030684866
snm0_mv = 379.8059537486907
snm1_mv = 221.0029122889569
leak_q1_pa = 0.18139656443594276
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.33638144977001405

[nominal.fs]
write0_ns = 0.8225421421708585
write0_margin_mv = 411.40138732841575
write0_held_mv = 799.999984995713
write1_ns = 0.764686465136549
write1_margin_mv = 397.43133523624465
write1_held_mv = 796.9439576160555
margin_mv = 397.43133523624465
read0_ns = 7.5030204428095
read_held0_mv = 799.9999849959013
read_q0_mv = 44.707975242763936
read_held1_mv = 796.9439575613363
read_q1_mv = 799.9999986725936
halfselect_qb_mv = 104.36307129798911
halfselect_duty_max = 0.9692144365981221
halfselect_held1_mv = 796.9439575642788
snm0_mv = 384.1733965689548
snm1_mv = 109.82768106178824
leak_q1_pa = 0.01579809732260088
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06770613584780925

[fault_snm1_mv]
tt = 162.99155022893876
ss = 202.13283858233922
ff = 116.02760900080995
sf = 212.52465143207593
fs = 19.785829326520286
