# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 28
batch = 1
seed = 1
tier = 1
area_um2 = 7.003500000000001
width_nm = 6090
height_nm = 1150
deck = 2
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 665
l1 = 185
l2 = 310
l3 = 275
l4 = 160
l5 = 235
w3 = 950
w5 = 1140

[violations]
hold_snm0 = -2.5880280818509145
hold_snm1 = -0.9922750488417893
read_held0 = -7.999865281042051
read_held1 = -7.977882380905457
write_t0 = 0.96
write_t1 = -0.9832749333169477
halfselect_held1 = -7.97788238111839
halfselect_duty = -0.7472181105464692
write_read_16x2 = 0.20218231325537034

[nominal]

[nominal.tt]
write0_ns = 0.3175188863798937
write0_margin_mv = 420.3643813566174
write0_held_mv = 799.9993184310273
write1_ns = 0.6235745132363633
write1_margin_mv = 428.56962716121393
write1_held_mv = 799.8309869725689
margin_mv = 420.3643813566174
read0_ns = 1.6936403496513321
read_held0_mv = 799.9993184820371
read_q0_mv = 71.41291583279491
read_held1_mv = 799.8309867716764
read_q1_mv = 799.9996178805573
halfselect_qb_mv = 103.05835491719654
halfselect_duty_max = 0.9981708629056811
halfselect_held1_mv = 799.8309871674104
snm0_mv = 435.595762037023
snm1_mv = 217.43543415891207
leak_q1_pa = 0.35021204686236374
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 11.351016277304545

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = 79.78176867446297
write0_held_mv = 799.9995933442057
write1_ns = 0.6813614586859416
write1_margin_mv = 428.3130861307837
write1_held_mv = 799.412177619201
margin_mv = 79.78176867446297
read0_ns = 42.125000000000014
read_held0_mv = 799.999593374144
read_q0_mv = 67.64411599852177
read_held1_mv = 799.4121784163586
read_q1_mv = 799.9997844932137
halfselect_qb_mv = 98.80652047351066
halfselect_duty_max = 0.9976704781875014
halfselect_held1_mv = 799.4121786388743
snm0_mv = 433.73793857617795
snm1_mv = 220.28049350921444
leak_q1_pa = 0.07953165036267418
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 12.06179294922389

[nominal.ff]
write0_ns = 0.2158886413033798
write0_margin_mv = 419.0668006526967
write0_held_mv = 799.998469428278
write1_ns = 0.547974405537218
write1_margin_mv = 410.81578986672474
write1_held_mv = 799.8607637053125
margin_mv = 410.81578986672474
read0_ns = 1.2329515601306724
read_held0_mv = 799.998469530775
read_q0_mv = 75.6879569235669
read_held1_mv = 799.8607634193853
read_q1_mv = 799.9992677750739
halfselect_qb_mv = 110.93234462127998
halfselect_duty_max = 0.9977334085851908
halfselect_held1_mv = 799.860764211225
snm0_mv = 434.0905546463856
snm1_mv = 214.58173582362
leak_q1_pa = 1.5697185305058037
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 4.940237790413588

[nominal.sf]
write0_ns = 0.1944115778261981
write0_margin_mv = 420.4586186941375
write0_held_mv = 799.9865277931209
write1_ns = 0.5175836803933294
write1_margin_mv = 427.91280621451165
write1_held_mv = 799.9602439906857
margin_mv = 420.4586186941375
read0_ns = 3.605573493694962
read_held0_mv = 799.986528104205
read_q0_mv = 32.713623802967646
read_held1_mv = 799.9602407952051
read_q1_mv = 799.9894547709255
halfselect_qb_mv = 103.39281346901348
halfselect_duty_max = 0.986621811054647
halfselect_held1_mv = 799.9602537405028
snm0_mv = 318.80280818509146
snm1_mv = 159.4465236981392
leak_q1_pa = 2.42678685306863
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.500252525455611

[nominal.fs]
write0_ns = 0.5102931339188519
write0_margin_mv = 417.54989367103053
write0_held_mv = 799.9999646364474
write1_ns = 0.8362533341526159
write1_margin_mv = 395.76811457832173
write1_held_mv = 797.7882362635714
margin_mv = 395.76811457832173
read0_ns = 2.8513044276608923
read_held0_mv = 799.9999646382902
read_q0_mv = 73.84884323528696
read_held1_mv = 797.7882380905456
read_q1_mv = 799.9999837490161
halfselect_qb_mv = 108.73995512951262
halfselect_duty_max = 0.9926387313753366
halfselect_held1_mv = 797.7882381118391
snm0_mv = 461.61810056974383
snm1_mv = 159.22750488417893
leak_q1_pa = 0.05762382758456308
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.24695927736371578

[fault_snm1_mv]
tt = 159.9505194044913
ss = 164.07986200096968
ff = 155.00878949125968
sf = 154.95716323491496
fs = 20.113094660828036
