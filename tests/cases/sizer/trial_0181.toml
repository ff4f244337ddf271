# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 181
batch = 11
seed = 1
tier = 2
area_um2 = 5.7780000000000005
width_nm = 5400
height_nm = 1070
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 200
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 432.18645649699357
misses = 0
mean = 450.2153513016638
sigma = 9.163933772050038

[screen.rows."hold_snm1@ss"]
worst = 218.46351270715206
misses = 0
mean = 243.81598137409188
sigma = 9.529025027603677

[screen.rows."read_held0@ss"]
worst = 799.9997112437006
misses = 0
mean = 799.9998301820938
sigma = 4.9852648856824556e-05

[screen.rows."read_held1@ss"]
worst = 799.2830668964639
misses = 0
mean = 799.535391989577
sigma = 0.11889609258858855

[screen.rows."write_t0@ss"]
worst = 0.7866598179356021
misses = 0
mean = 0.6193001837170659
sigma = 0.0757008222359113

[screen.rows."write_t1@ss"]
worst = 0.7635804064451719
misses = 0
mean = 0.729340499866705
sigma = 0.02235183325506054

[screen.rows."halfselect_held1@ss"]
worst = 799.2830669383155
misses = 0
mean = 799.5353920139743
sigma = 0.11889609190855722

[screen.rows."halfselect_duty@ss"]
worst = 0.9980106092989445
misses = 0
mean = 0.9992802006502947
sigma = 0.00045695752702752337
edge = 0.9979093280692121

[screen.rows."write_read_16x2@ss"]
worst = 413.63803761903205
misses = 0
mean = 416.97464947562304
sigma = 0.8112541503208331
read0_ns_mean = 6.841398344418704
read0_ns_sigma = 3.9390801465452334
edge = 18.658638784054403

[violations]
hold_snm0 = -3.182964640497117
hold_snm1 = -0.4949183885610556
read_held0 = -7.999974409752822
read_held1 = -7.967881102401625
write_t0 = -0.9826868457160635
write_t1 = -0.9842566951683839
halfselect_held1 = -7.967881102425215
halfselect_duty = -0.5568986357599492
write_read_16x2 = -2.9682785932395217

[nominal]

[nominal.tt]
write0_ns = 0.42877690369581956
write0_margin_mv = 418.75540845828795
write0_held_mv = 799.99982142625
write1_ns = 0.6328519029216437
write1_margin_mv = 425.46087008563296
write1_held_mv = 799.8143388237036
margin_mv = 418.75540845828795
read0_ns = 3.4178345127387786
read_held0_mv = 799.9998214318942
read_q0_mv = 52.49297177010382
read_held1_mv = 799.8143389016367
read_q1_mv = 799.9999819320633
halfselect_qb_mv = 81.70318915306031
halfselect_duty_max = 0.9992713490501046
halfselect_held1_mv = 799.8143389121635
snm0_mv = 448.30455997177637
snm1_mv = 233.96084868647105
leak_q1_pa = 0.03529234829359009
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.1438416556540805

[nominal.ss]
write0_ns = 0.6018796950340537
write0_margin_mv = 417.13986923610713
write0_held_mv = 799.9998208979789
write1_ns = 0.7223368187352719
write1_margin_mv = 424.7537060079123
write1_held_mv = 799.5974498844336
margin_mv = 417.13986923610713
read0_ns = 5.161347693647102
read_held0_mv = 799.9998209053288
read_q0_mv = 51.46072422863441
read_held1_mv = 799.5974494358394
read_q1_mv = 799.9999646066296
halfselect_qb_mv = 81.38782931954103
halfselect_duty_max = 0.9992576092481613
halfselect_held1_mv = 799.5974494533235
snm0_mv = 450.1530835076407
snm1_mv = 246.24047726544177
leak_q1_pa = 0.0225351760364291
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.417747471840829

[nominal.ff]
write0_ns = 0.3235725696621685
write0_margin_mv = 418.6828515325804
write0_held_mv = 799.9998079690141
write1_ns = 0.5885067438846079
write1_margin_mv = 410.420316606558
write1_held_mv = 799.7843875767168
margin_mv = 410.420316606558
read0_ns = 2.416340757080661
read_held0_mv = 799.9998079743532
read_q0_mv = 53.264534120152035
read_held1_mv = 799.7843875667893
read_q1_mv = 799.9999889984815
halfselect_qb_mv = 83.13103639272971
halfselect_duty_max = 0.9984894255176187
halfselect_held1_mv = 799.7843875731469
snm0_mv = 438.4784777639155
snm1_mv = 207.14029749481446
leak_q1_pa = 0.05922112081550447
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18637941696839036

[nominal.sf]
write0_ns = 0.2463542795620608
write0_margin_mv = 418.8104441770224
write0_held_mv = 799.9974409133265
write1_ns = 0.567293774600202
write1_margin_mv = 424.6639813939649
write1_held_mv = 799.9602545929155
margin_mv = 418.8104441770224
read0_ns = 1.8441270351954842
read_held0_mv = 799.9974409752822
read_q0_mv = 39.869001699246844
read_held1_mv = 799.9602542023988
read_q1_mv = 799.9994667051876
halfselect_qb_mv = 81.51274109615207
halfselect_duty_max = 0.9992250399664044
halfselect_held1_mv = 799.9602545585155
snm0_mv = 385.11486982267087
snm1_mv = 219.2185286482849
leak_q1_pa = 0.214735605057019
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.3982053843946889

[nominal.fs]
write0_ns = 0.8656577141968249
write0_margin_mv = 411.7234158307583
write0_held_mv = 799.99998730775
write1_ns = 0.7871652415808086
write1_margin_mv = 396.82785932395217
write1_held_mv = 796.7881102793912
margin_mv = 396.82785932395217
read0_ns = 8.159821093500554
read_held0_mv = 799.9999873080022
read_q0_mv = 50.000951461989246
read_held1_mv = 796.7881102401625
read_q1_mv = 799.9999989549765
halfselect_qb_mv = 106.88720292504578
halfselect_duty_max = 0.967589863575995
halfselect_held1_mv = 796.7881102425215
snm0_mv = 378.2964640497117
snm1_mv = 109.49183885610556
leak_q1_pa = 0.014232793712821185
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06099791810888902

[fault_snm1_mv]
tt = 166.7483646068442
ss = 199.93356441067965
ff = 125.25348441564397
sf = 211.39571331880254
fs = 27.444163103096127
