# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 29
batch = 1
seed = 1
tier = 1
area_um2 = 6.313000000000001
width_nm = 5350
height_nm = 1180
deck = 3
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 580
l1 = 345
l2 = 270
l3 = 315
l4 = 265
l5 = 275
w3 = 640
w5 = 880

[violations]
hold_snm0 = -2.629644179543811
hold_snm1 = -0.9328000323879934
read_held0 = -7.999917600608894
read_held1 = -7.981972713285229
write_t0 = 0.96
write_t1 = -0.9842673327681419
halfselect_held1 = -7.981972713496849
halfselect_duty = -0.8108222456127401
write_read_16x2 = 3.342006111872538

[nominal]

[nominal.tt]
write0_ns = 0.2675694622626139
write0_margin_mv = 417.5340257261753
write0_held_mv = 799.9994903161117
write1_ns = 0.6368125651336527
write1_margin_mv = 425.29671125973414
write1_held_mv = 799.8245353674637
margin_mv = 417.5340257261753
read0_ns = 2.4398503879553033
read_held0_mv = 799.9994903698594
read_q0_mv = 79.73533085608739
read_held1_mv = 799.8245349503204
read_q1_mv = 799.9994760484244
halfselect_qb_mv = 80.79832146490341
halfselect_duty_max = 0.9981923038139939
halfselect_held1_mv = 799.8245353083564
snm0_mv = 438.573816372198
snm1_mv = 210.4839712111297
leak_q1_pa = 0.30564479958102886
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 9.90553520662885

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -234.20061118725377
write0_held_mv = 799.9995181845198
write1_ns = 0.601415777163254
write1_margin_mv = 424.79176719269043
write1_held_mv = 799.5667829677986
margin_mv = -234.20061118725377
read0_ns = 42.125000000000014
read_held0_mv = 799.9995180224013
read_q0_mv = 65.38594278478638
read_held1_mv = 799.5667825863353
read_q1_mv = 799.9996105438972
halfselect_qb_mv = 80.92914036669679
halfselect_duty_max = 0.9968174584209919
halfselect_held1_mv = 799.5667828735639
snm0_mv = 424.4299675935179
snm1_mv = 209.9989315290763
leak_q1_pa = 0.0983253940100336
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 14.912057511590238

[nominal.ff]
write0_ns = 0.19139792891563445
write0_margin_mv = 416.4499411380157
write0_held_mv = 799.9994294842942
write1_ns = 0.5824876316085437
write1_margin_mv = 410.00805095599225
write1_held_mv = 799.8363127860075
margin_mv = 410.00805095599225
read0_ns = 1.3853144916611768
read_held0_mv = 799.9994295492444
read_q0_mv = 92.94009924713565
read_held1_mv = 799.8363122706811
read_q1_mv = 799.9992592441903
halfselect_qb_mv = 81.58569560448838
halfselect_duty_max = 0.9986930293962359
halfselect_held1_mv = 799.8363127502679
snm0_mv = 453.8623913106936
snm1_mv = 209.98596223263897
leak_q1_pa = 0.9513955995122461
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 2.994228803696616

[nominal.sf]
write0_ns = 0.1601412775800526
write0_margin_mv = 421.6567063594675
write0_held_mv = 799.991759670399
write1_ns = 0.4482320830578175
write1_margin_mv = 424.1813946927184
write1_held_mv = 799.949966634566
margin_mv = 421.6567063594675
read0_ns = 12.607832274681996
read_held0_mv = 799.9917600608894
read_q0_mv = 44.790526392282
read_held1_mv = 799.9499605860864
read_q1_mv = 799.9901203344173
halfselect_qb_mv = 80.71338360288834
halfselect_duty_max = 0.992982224561274
halfselect_held1_mv = 799.9499684720975
snm0_mv = 322.9644179543811
snm1_mv = 153.28000323879934
leak_q1_pa = 1.4468777396935333
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.6830879134077232

[nominal.fs]
write0_ns = 0.4604762660751014
write0_margin_mv = 413.5798946661654
write0_held_mv = 799.9999673497651
write1_ns = 0.7866333615929051
write1_margin_mv = 396.1789810612395
write1_held_mv = 798.1972724049409
margin_mv = 396.1789810612395
read0_ns = 2.9447898922933433
read_held0_mv = 799.9999673513216
read_q0_mv = 62.724142190812096
read_held1_mv = 798.1972713285229
read_q1_mv = 799.9999683826969
halfselect_qb_mv = 84.77488032249943
halfselect_duty_max = 0.9953034678474069
halfselect_held1_mv = 798.1972713496849
snm0_mv = 488.5761369383865
snm1_mv = 187.2281135494573
leak_q1_pa = 0.07072160680121184
peer_leak_pa = 0.23333234216299514
leak_ratio_q1 = 0.3030938880809288

[fault_snm1_mv]
tt = 199.66506885257044
ss = 202.91570837208016
ff = 192.36289077742143
sf = 152.19947455566307
fs = 123.51438989077336
