# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 200
batch = 12
seed = 1
tier = 1
area_um2 = 6.388050000000001
width_nm = 5755
height_nm = 1110
deck = 1
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 325
w3 = 810
w5 = 1035

[violations]
hold_snm0 = -2.280785042698795
hold_snm1 = -1.4022529434105342
read_held0 = -7.999840211128958
read_held1 = -7.984084567863273
write_t0 = 0.96
write_t1 = -0.9833585507258362
halfselect_held1 = -7.984084567868731
halfselect_duty = -0.867598519608378
write_read_16x2 = 4.281655407289591

[nominal]

[nominal.tt]
write0_ns = 98.0
write0_margin_mv = -223.21657492063073
write0_held_mv = 799.9989495917978
write1_ns = 0.6018379950843951
write1_margin_mv = 426.42152607368587
write1_held_mv = 799.848161108775
margin_mv = -223.21657492063073
read0_ns = 42.125000000000014
read_held0_mv = 799.9989495034457
read_q0_mv = 50.45965040329034
read_held1_mv = 799.8481610780897
read_q1_mv = 799.9999696777785
halfselect_qb_mv = 81.42550835969278
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8481610973463
snm0_mv = 393.9342473815012
snm1_mv = 261.09314338300163
leak_q1_pa = 0.02673490769045106
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8665275083635546

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -328.1655407289591
write0_held_mv = 799.9990111587349
write1_ns = 0.5269596043143991
write1_margin_mv = 425.69347832131575
write1_held_mv = 799.6450914902778
margin_mv = -328.1655407289591
read0_ns = 42.125000000000014
read_held0_mv = 799.999009912841
read_q0_mv = 49.61662261146671
read_held1_mv = 799.6450916849313
read_q1_mv = 799.9999531065195
halfselect_qb_mv = 81.00942592395361
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6450917159766
snm0_mv = 385.0438046505437
snm1_mv = 253.06898409733796
leak_q1_pa = 0.017812357491764352
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.701427255985267

[nominal.ff]
write0_ns = 0.3668547404834701
write0_margin_mv = 419.37865208058304
write0_held_mv = 799.9988191330228
write1_ns = 0.5980618947016865
write1_margin_mv = 411.1497398137531
write1_held_mv = 799.8455211115811
margin_mv = 411.1497398137531
read0_ns = 2.728239579718519
read_held0_mv = 799.9988191841741
read_q0_mv = 51.12121579483927
read_held1_mv = 799.8455210929261
read_q1_mv = 799.9999782635142
halfselect_qb_mv = 82.59180635918814
halfselect_duty_max = 0.9999447269365191
halfselect_held1_mv = 799.8455211074372
snm0_mv = 402.6671399449786
snm1_mv = 267.1759249918251
leak_q1_pa = 0.042227723054399924
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13289884718997225

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -176.77552719890576
write0_held_mv = 799.9840370449657
write1_ns = 0.40372131879799156
write1_margin_mv = 425.67096676460767
write1_held_mv = 799.9631491386485
margin_mv = -176.77552719890576
read0_ns = 42.125000000000014
read_held0_mv = 799.9840211128958
read_q0_mv = 41.37847925570146
read_held1_mv = 799.9631487099983
read_q1_mv = 799.9992611654568
halfselect_qb_mv = 81.53560802648657
halfselect_duty_max = 0.9986598519608378
halfselect_held1_mv = 799.9631493245681
snm0_mv = 288.0785042698795
snm1_mv = 200.22529434105343
leak_q1_pa = 0.14901339710771122
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.2763301648524201

[nominal.fs]
write0_ns = 0.9800392738086128
write0_margin_mv = 412.54522813533043
write0_held_mv = 799.9999306051167
write1_ns = 0.8320724637081867
write1_margin_mv = 397.25012715389
write1_held_mv = 798.4084568890088
margin_mv = 397.25012715389
read0_ns = 8.29412261449859
read_held0_mv = 799.9999306072939
read_q0_mv = 47.950446568621906
read_held1_mv = 798.4084567863273
read_q1_mv = 799.9999979224308
halfselect_qb_mv = 83.55974141774415
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.4084567868731
snm0_mv = 424.68732341483064
snm1_mv = 244.50063374285628
leak_q1_pa = 0.009143510601439253
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.03918647659052469

[fault_snm1_mv]
tt = 238.9024016049027
ss = 238.26816300074478
ff = 232.83682952968994
sf = 197.2946281692498
fs = 152.57029160847688
