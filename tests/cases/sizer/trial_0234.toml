# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 234
batch = 14
seed = 1
tier = 2
area_um2 = 5.3872
width_nm = 5180
height_nm = 1040
deck = 2
place = 2
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 275
l3 = 205
l4 = 190
l5 = 195
w3 = 445
w5 = 825

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 425.9344763811912
misses = 0
mean = 445.3586038251035
sigma = 9.499916717156912

[screen.rows."hold_snm1@ss"]
worst = 220.23424421315997
misses = 0
mean = 248.71041679571977
sigma = 10.285283546431009

[screen.rows."read_held0@ss"]
worst = 799.9995895290523
misses = 0
mean = 799.9997663636024
sigma = 7.351378266767005e-05

[screen.rows."read_held1@ss"]
worst = 799.2274524990097
misses = 0
mean = 799.512535788417
sigma = 0.13293598020362263

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.655962755626533
sigma = 19.882287542843248

[screen.rows."write_t1@ss"]
worst = 0.7626874410505025
misses = 0
mean = 0.7199551010313799
sigma = 0.02648447570842337

[screen.rows."halfselect_held1@ss"]
worst = 799.2274525250745
misses = 0
mean = 799.5125357733062
sigma = 0.13293596384879766

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -34.82731402913441
misses = 1
mean = 386.069479515844
sigma = 102.12036742399872

[violations]
hold_snm0 = -3.0938882734679156
hold_snm1 = -0.41393587897373707
read_held0 = -7.999948654658811
read_held1 = -7.960104079490598
write_t0 = -0.983813708848881
write_t1 = -0.9842772238142075
halfselect_held1 = -7.960104079539809
halfselect_duty = -0.48535212589800314
write_read_16x2 = -2.9725353441405855

[nominal]

[nominal.tt]
write0_ns = 0.41434234962093264
write0_margin_mv = 418.89305383478893
write0_held_mv = 799.9997041791906
write1_ns = 0.6233295495622997
write1_margin_mv = 423.39615903870487
write1_held_mv = 799.8342325613013
margin_mv = 418.89305383478893
read0_ns = 3.332757873049033
read_held0_mv = 799.9997041877031
read_q0_mv = 51.21074406549609
read_held1_mv = 799.834232532108
read_q1_mv = 799.9999871503913
halfselect_qb_mv = 91.73796235945909
halfselect_duty_max = 0.9997797347605228
halfselect_held1_mv = 799.8342325412326
snm0_mv = 443.34210852846945
snm1_mv = 236.03821350744798
leak_q1_pa = 0.026847447875955055
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 0.870138449645091

[nominal.ss]
write0_ns = 0.584772683335169
write0_margin_mv = 417.33514915065655
write0_held_mv = 799.9997535013267
write1_ns = 0.7143836243492956
write1_margin_mv = 422.54025300041377
write1_held_mv = 799.5825515011682
margin_mv = 417.33514915065655
read0_ns = 5.60649754890612
read_held0_mv = 799.9997535094291
read_q0_mv = 49.90663700127801
read_held1_mv = 799.5825512006608
read_q1_mv = 799.9999785929996
halfselect_qb_mv = 88.965580690551
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5825512123295
snm0_mv = 445.4535579994959
snm1_mv = 251.42650572075908
leak_q1_pa = 0.017743402233594274
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.6910137301652552

[nominal.ff]
write0_ns = 0.302880706366377
write0_margin_mv = 418.8064565739879
write0_held_mv = 799.9996145114793
write1_ns = 0.5794057191208708
write1_margin_mv = 409.9741067870716
write1_held_mv = 799.7951656133425
margin_mv = 409.9741067870716
read0_ns = 2.3631561936311414
read_held0_mv = 799.9996145211691
read_q0_mv = 52.043211542791425
read_held1_mv = 799.7951656053564
read_q1_mv = 799.9999913635796
halfselect_qb_mv = 95.88784843205582
halfselect_duty_max = 0.9987651547417045
halfselect_held1_mv = 799.7951656119199
snm0_mv = 434.80364723310805
snm1_mv = 207.93272108750438
leak_q1_pa = 0.04418709322051573
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13906465393697026

[nominal.sf]
write0_ns = 0.23852223470273337
write0_margin_mv = 419.18253314273164
write0_held_mv = 799.9948653787375
write1_ns = 0.5514375553474764
write1_margin_mv = 422.49526409114856
write1_held_mv = 799.9696043582271
margin_mv = 419.18253314273164
read0_ns = 2.073248993943537
read_held0_mv = 799.9948654658812
read_q0_mv = 34.475986099561844
read_held1_mv = 799.9696040843479
read_q1_mv = 799.9996070261669
halfselect_qb_mv = 91.92154006427242
halfselect_duty_max = 0.9991452880203724
halfselect_held1_mv = 799.9696044258963
snm0_mv = 369.3888273467916
snm1_mv = 224.18384937688305
leak_q1_pa = 0.14886072781801718
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2760471107076386

[nominal.fs]
write0_ns = 0.8093145575559486
write0_margin_mv = 411.93860672872904
write0_held_mv = 799.9999821836518
write1_ns = 0.7861388092896249
write1_margin_mv = 397.25353441405855
write1_held_mv = 796.0104080002252
margin_mv = 397.25353441405855
read0_ns = 7.6856734505131925
read_held0_mv = 799.9999821839702
read_q0_mv = 49.79070922815343
read_held1_mv = 796.0104079490599
read_q1_mv = 799.9999991425769
halfselect_qb_mv = 127.65160472972984
halfselect_duty_max = 0.9604352125898004
halfselect_held1_mv = 796.0104079539809
snm0_mv = 371.0620930846743
snm1_mv = 101.3935878973737
leak_q1_pa = 0.014766616748818073
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06328573977562506

[fault_snm1_mv]
tt = 121.72842862963242
ss = 165.07400408622814
ff = 73.26137941046079
sf = 207.57064286246788
fs = 4.806997426644934e-07
