# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 190
batch = 11
seed = 1
tier = 2
area_um2 = 6.393250000000001
width_nm = 5975
height_nm = 1070
deck = 3
place = 0

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 445.846886341911
misses = 0
mean = 461.1084327503137
sigma = 8.275445794823275

[screen.rows."hold_snm1@ss"]
worst = 220.96267964527027
misses = 0
mean = 233.7264522957721
sigma = 7.011667455243841

[screen.rows."read_held0@ss"]
worst = 799.9997040113196
misses = 0
mean = 799.9998038309517
sigma = 4.674645681880876e-05

[screen.rows."read_held1@ss"]
worst = 799.4181879727597
misses = 0
mean = 799.630503876525
sigma = 0.08452427885246648

[screen.rows."write_t0@ss"]
worst = 0.4379617944444316
misses = 0
mean = 0.39509528165475416
sigma = 0.02070878174199389

[screen.rows."write_t1@ss"]
worst = 0.7386379207918594
misses = 0
mean = 0.6936884322531783
sigma = 0.019359210144381703

[screen.rows."halfselect_held1@ss"]
worst = 799.4181880259918
misses = 0
mean = 799.6305039373505
sigma = 0.0845242790330544

[screen.rows."halfselect_duty@ss"]
worst = 0.9991273991763592
misses = 0
mean = 0.999564987490885
sigma = 0.0002702895719763338
edge = 0.998754118774956

[screen.rows."write_read_16x2@ss"]
worst = 418.19511554424196
misses = 0
mean = 418.4388403884605
sigma = 0.13704923726847665
read0_ns_mean = 2.929782138740722
read0_ns_sigma = 1.3158093682010958
edge = 6.87721024334401

[violations]
hold_snm0 = -3.311229861332909
hold_snm1 = -0.41717510878996467
read_held0 = -7.999974675862717
read_held1 = -7.965792510631076
write_t0 = -0.9904950667111523
write_t1 = -0.9851460594860043
halfselect_held1 = -7.965792510921359
halfselect_duty = -0.4688524892032142
write_read_16x2 = -2.95786865219534

[nominal]

[nominal.tt]
write0_ns = 0.2698423697414025
write0_margin_mv = 419.0737233021534
write0_held_mv = 799.9998190386864
write1_ns = 0.6153788464103798
write1_margin_mv = 427.5306625915932
write1_held_mv = 799.824573160561
margin_mv = 419.0737233021534
read0_ns = 1.5597955902791227
read_held0_mv = 799.9998190484015
read_q0_mv = 68.68410926091737
read_held1_mv = 799.8245730144187
read_q1_mv = 799.999843929643
halfselect_qb_mv = 81.66578702266384
halfselect_duty_max = 0.9990550754591823
halfselect_held1_mv = 799.824573100654
snm0_mv = 472.83408716146556
snm1_mv = 218.85164766953167
leak_q1_pa = 0.394843806417001
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 12.797613656601822

[nominal.ss]
write0_ns = 0.3922420885239326
write0_margin_mv = 418.4551040972709
write0_held_mv = 799.999816077941
write1_ns = 0.6915407127935254
write1_margin_mv = 427.15819453355033
write1_held_mv = 799.6359476559505
margin_mv = 418.4551040972709
read0_ns = 2.3894552090760754
read_held0_mv = 799.9998160880432
read_q0_mv = 61.27901225132993
read_held1_mv = 799.6359474425067
read_q1_mv = 799.9999007214603
halfselect_qb_mv = 81.13286825007994
halfselect_duty_max = 0.999486125074327
halfselect_held1_mv = 799.6359475002608
snm0_mv = 462.392436605016
snm1_mv = 233.47035440239708
leak_q1_pa = 0.0933640372045158
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 14.164274787814987

[nominal.ff]
write0_ns = 0.19325046331415585
write0_margin_mv = 417.84652205985196
write0_held_mv = 799.9998064772229
write1_ns = 0.5627490432850379
write1_margin_mv = 410.3819823968761
write1_held_mv = 799.7758132521461
margin_mv = 410.3819823968761
read0_ns = 1.1595420182305105
read_held0_mv = 799.999806487922
read_q0_mv = 75.83230306717032
read_held1_mv = 799.775813064861
read_q1_mv = 799.9997284445644
halfselect_qb_mv = 83.30367514135165
halfselect_duty_max = 0.9977186303585768
halfselect_held1_mv = 799.775813179747
snm0_mv = 475.53915525720095
snm1_mv = 192.29054495183343
leak_q1_pa = 1.684100264156897
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 5.3001924764096

[nominal.sf]
write0_ns = 0.16166955608384015
write0_margin_mv = 417.36720390106206
write0_held_mv = 799.9974675561217
write1_ns = 0.5439886096427671
write1_margin_mv = 426.9207742991864
write1_held_mv = 799.9595713755293
margin_mv = 417.36720390106206
read0_ns = 1.0473700051884123
read_held0_mv = 799.9974675862717
read_q0_mv = 28.448270929685506
read_held1_mv = 799.9595683470034
read_q1_mv = 799.9961645211763
halfselect_qb_mv = 81.53897192028991
halfselect_duty_max = 0.9981652032583952
halfselect_held1_mv = 799.9595706991005
snm0_mv = 391.1229861332909
snm1_mv = 191.12003860762613
leak_q1_pa = 2.527596545755733
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.687194808224238

[nominal.fs]
write0_ns = 0.4752466644423894
write0_margin_mv = 416.18955388641547
write0_held_mv = 799.9999867744272
write1_ns = 0.7426970256997834
write1_margin_mv = 395.786865219534
write1_held_mv = 796.57925106865
margin_mv = 395.786865219534
read0_ns = 2.7779397952840696
read_held0_mv = 799.9999867748719
read_q0_mv = 66.93468341999164
read_held1_mv = 796.5792510631076
read_q1_mv = 799.9999923975905
halfselect_qb_mv = 112.69865996649925
halfselect_duty_max = 0.9587852489203215
halfselect_held1_mv = 796.5792510921359
snm0_mv = 416.98277900227544
snm1_mv = 101.71751087899646
leak_q1_pa = 0.07548122921447814
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.32349100368206396

[fault_snm1_mv]
tt = 150.17922398999792
ss = 185.90369783840148
ff = 105.9557952885001
sf = 184.0539828611588
fs = 11.848193236094621
