# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 14
batch = 0
seed = 1
tier = 1
area_um2 = 7.511399999999999
width_nm = 6420
height_nm = 1170
deck = 2
place = 2
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 795
l1 = 220
l2 = 335
l3 = 275
l4 = 150
l5 = 340
w3 = 960
w5 = 1200

[violations]
hold_snm0 = -1.7940383628974246
hold_snm1 = -1.0337590071779714
read_held0 = -7.999091471495631
read_held1 = -7.98444649492277
write_t0 = 0.96
write_t1 = -0.9837957911717109
halfselect_held1 = -7.984446495136727
halfselect_duty = -0.7271107350885864
write_read_16x2 = 4.283898187023113

[nominal]

[nominal.tt]
write0_ns = 98.0
write0_margin_mv = 81.15713001356156
write0_held_mv = 799.9952985899006
write1_ns = 0.5540235867135976
write1_margin_mv = 428.1988179787642
write1_held_mv = 799.8875424026668
margin_mv = 81.15713001356156
read0_ns = 42.125000000000014
read_held0_mv = 799.9952987410551
read_q0_mv = 69.55831537797467
read_held1_mv = 799.8875422070929
read_q1_mv = 799.9996272541803
halfselect_qb_mv = 110.82402096751454
halfselect_duty_max = 0.998108715750277
halfselect_held1_mv = 799.8875426727692
snm0_mv = 347.41325471595763
snm1_mv = 225.31994786539067
leak_q1_pa = 0.3430283401079093
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 11.11817913468837

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -328.38981870231135
write0_held_mv = 799.9979867272419
write1_ns = 0.5106108475737301
write1_margin_mv = 427.7274437764378
write1_held_mv = 799.5673456468754
margin_mv = -328.38981870231135
read0_ns = 42.125000000000014
read_held0_mv = 799.9979829720432
read_q0_mv = 61.38542012223602
read_held1_mv = 799.5673455067137
read_q1_mv = 799.9997379998758
halfselect_qb_mv = 102.89212060076224
halfselect_duty_max = 0.9980749292299151
halfselect_held1_mv = 799.5673458114635
snm0_mv = 363.9638479396401
snm1_mv = 223.12645515347396
leak_q1_pa = 0.0965755253545808
peer_leak_pa = 0.00659173236827737
leak_ratio_q1 = 14.651008256850554

[nominal.ff]
write0_ns = 0.20171319094311002
write0_margin_mv = 420.6485875290567
write0_held_mv = 799.9835609752615
write1_ns = 0.5206613914752296
write1_margin_mv = 411.51502619991385
write1_held_mv = 799.88269676327
margin_mv = 411.51502619991385
read0_ns = 1.3478974198294509
read_held0_mv = 799.9835626388245
read_q0_mv = 75.21085947593636
read_held1_mv = 799.88269650416
read_q1_mv = 799.9994236112819
halfselect_qb_mv = 124.8385720700495
halfselect_duty_max = 0.9974748240783811
halfselect_held1_mv = 799.8826973310053
snm0_mv = 321.75835415887127
snm1_mv = 227.75503919511715
leak_q1_pa = 1.2405842412382961
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.90433960719014

[nominal.sf]
write0_ns = 0.1930262553578661
write0_margin_mv = 240.9277886081135
write0_held_mv = 799.9091453931914
write1_ns = 0.3750787782760483
write1_margin_mv = 427.50432436153386
write1_held_mv = 799.9722033677072
margin_mv = 240.9277886081135
read0_ns = 27.768134317203064
read_held0_mv = 799.9091471495631
read_q0_mv = 31.269990509298392
read_held1_mv = 799.9722006981166
read_q1_mv = 799.9921211666191
halfselect_qb_mv = 111.41179248107841
halfselect_duty_max = 0.9846110735088587
halfselect_held1_mv = 799.9722123227347
snm0_mv = 239.40383628974246
snm1_mv = 163.37590071779715
leak_q1_pa = 1.8193801500088203
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 3.3738551468480122

[nominal.fs]
write0_ns = 0.5086671549385375
write0_margin_mv = 419.3702998945261
write0_held_mv = 799.9997600008634
write1_ns = 0.8102104414144549
write1_margin_mv = 396.7456354333877
write1_held_mv = 798.4446495826919
margin_mv = 396.7456354333877
read0_ns = 2.4469199847719096
read_held0_mv = 799.9997600171974
read_q0_mv = 67.12665734801627
read_held1_mv = 798.444649492277
read_q1_mv = 799.9999798636219
halfselect_qb_mv = 112.0376249265139
halfselect_duty_max = 0.9996853359043598
halfselect_held1_mv = 798.4446495136727
snm0_mv = 441.4654828224683
snm1_mv = 247.276458158226
leak_q1_pa = 0.07067003232608116
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.30287158708622197

[fault_snm1_mv]
tt = 204.6630903161146
ss = 186.97743108227758
ff = 213.16874335839537
sf = 160.12352387786717
fs = 125.21589896399348
