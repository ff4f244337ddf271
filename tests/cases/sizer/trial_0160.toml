# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 160
batch = 10
seed = 1
tier = 2
area_um2 = 6.06615
width_nm = 5465
height_nm = 1110
deck = 0
place = 0

[point]
left_type = "nfet_01v8"
w_left = 590
l1 = 185
l2 = 260
l3 = 285
l4 = 190
l5 = 195
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 454.4576287724536
misses = 0
mean = 475.08896686003675
sigma = 10.00588540326947

[screen.rows."hold_snm1@ss"]
worst = 188.0973524263271
misses = 0
mean = 213.29266544513376
sigma = 10.178460684702213

[screen.rows."read_held0@ss"]
worst = 799.9997367667972
misses = 0
mean = 799.9998583450961
sigma = 4.660581774680896e-05

[screen.rows."read_held1@ss"]
worst = 798.8216167138205
misses = 0
mean = 799.2891465583275
sigma = 0.21457441242660585

[screen.rows."write_t0@ss"]
worst = 0.8264031068722684
misses = 0
mean = 0.6371735172060539
sigma = 0.08487571643764132

[screen.rows."write_t1@ss"]
worst = 0.862855996066159
misses = 0
mean = 0.7829139254967377
sigma = 0.04132601616875969

[screen.rows."halfselect_held1@ss"]
worst = 798.8216169446966
misses = 0
mean = 799.2891466928112
sigma = 0.21457440828288307

[screen.rows."halfselect_duty@ss"]
worst = 0.9931807108223438
misses = 0
mean = 0.9967792592554664
sigma = 0.0012981120201117598
edge = 0.9928849231951311

[screen.rows."write_read_16x2@ss"]
worst = 416.29092709626997
misses = 0
mean = 417.15264441969293
sigma = 0.40688142483707807
read0_ns_mean = 6.40396106114595
read0_ns_sigma = 2.6476952726782614
edge = 14.347046879180734

[violations]
hold_snm0 = -3.2289382227554957
hold_snm1 = -0.30956721227816475
read_held0 = -7.99996445296531
read_held1 = -7.951204657531555
write_t0 = -0.9823923772564459
write_t1 = -0.9824979741422394
halfselect_held1 = -7.951204659249398
halfselect_duty = -0.29649295559525446
write_read_16x2 = -2.9621155022721375

[nominal]

[nominal.tt]
write0_ns = 0.44150415430760503
write0_margin_mv = 418.79599175883806
write0_held_mv = 799.999794116482
write1_ns = 0.6433695826293331
write1_margin_mv = 427.097730596199
write1_held_mv = 799.7792773861916
margin_mv = 418.79599175883806
read0_ns = 3.4087057108220904
read_held0_mv = 799.9997941242868
read_q0_mv = 58.37498049134254
read_held1_mv = 799.7792772507153
read_q1_mv = 799.9999195409281
halfselect_qb_mv = 92.21944124122032
halfselect_duty_max = 0.9980235705152154
halfselect_held1_mv = 799.7792773184615
snm0_mv = 481.5967772045807
snm1_mv = 209.39530348553387
leak_q1_pa = 0.06582533445882344
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 2.133415146299222

[nominal.ss]
write0_ns = 0.6140583021347688
write0_margin_mv = 417.15776492872027
write0_held_mv = 799.9998494655522
write1_ns = 0.7590352365439799
write1_margin_mv = 426.6113134597207
write1_held_mv = 799.4036841243073
margin_mv = 417.15776492872027
read0_ns = 5.251320788490915
read_held0_mv = 799.9998494722789
read_q0_mv = 57.49791107286689
read_held1_mv = 799.4036836547292
read_q1_mv = 799.9998782519187
halfselect_qb_mv = 90.32446619217089
halfselect_duty_max = 0.997322297655046
halfselect_held1_mv = 799.4036837603801
snm0_mv = 474.04540777207086
snm1_mv = 215.85160093191493
leak_q1_pa = 0.040981060487688736
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.215199410398619

[nominal.ff]
write0_ns = 0.32693245107033775
write0_margin_mv = 418.63033391147525
write0_held_mv = 799.9997005330663
write1_ns = 0.5918777121183894
write1_margin_mv = 410.54290633924705
write1_held_mv = 799.7728950720804
margin_mv = 410.54290633924705
read0_ns = 2.387779660108322
read_held0_mv = 799.9997005431746
read_q0_mv = 59.15172823639983
read_held1_mv = 799.7728950405624
read_q1_mv = 799.9999386429753
halfselect_qb_mv = 96.43220718108469
halfselect_duty_max = 0.9974811663851142
halfselect_held1_mv = 799.7728950951255
snm0_mv = 485.5801580942068
snm1_mv = 192.78902247606067
leak_q1_pa = 0.11518082694256472
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.36249458091769166

[nominal.sf]
write0_ns = 0.25237570591193226
write0_margin_mv = 418.51593844161334
write0_held_mv = 799.9964451858566
write1_ns = 0.5674479175251435
write1_margin_mv = 426.3563038127952
write1_held_mv = 799.9599054011651
margin_mv = 418.51593844161334
read0_ns = 1.7511741442785649
read_held0_mv = 799.996445296531
read_q0_mv = 46.02587343390818
read_held1_mv = 799.9599045950666
read_q1_mv = 799.99763038812
halfselect_qb_mv = 92.08256828449461
halfselect_duty_max = 0.9959230003878474
halfselect_held1_mv = 799.9599069367489
snm0_mv = 382.89382227554955
snm1_mv = 182.15975834888212
leak_q1_pa = 0.47086331862597075
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.873172621695841

[nominal.fs]
write0_ns = 0.8803811371777073
write0_margin_mv = 411.45732595421816
write0_held_mv = 799.9999877949838
write1_ns = 0.8751012928880328
write1_margin_mv = 396.21155022721376
write1_held_mv = 795.1204644842314
margin_mv = 396.21155022721376
read0_ns = 8.6121041472433
read_held0_mv = 799.9999877953468
read_q0_mv = 56.260057256475925
read_held1_mv = 795.1204657531555
read_q1_mv = 799.9999958687446
halfselect_qb_mv = 151.76012965964355
halfselect_duty_max = 0.9415492955595255
halfselect_held1_mv = 795.1204659249398
snm0_mv = 439.2604520975801
snm1_mv = 90.95672122781647
leak_q1_pa = 0.019546399954845438
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.08377060244294947

[fault_snm1_mv]
tt = 143.23860691479504
ss = 176.37693763333263
ff = 101.37037380111276
sf = 177.12134777789421
fs = 5.427687947504262e-07
