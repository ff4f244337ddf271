# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 280
batch = 17
seed = 1
tier = 2
area_um2 = 6.215000000000001
width_nm = 5500
height_nm = 1130
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 335
l3 = 200
l4 = 285
l5 = 195
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 428.54185288213864
misses = 0
mean = 446.5991004001497
sigma = 8.790014035521573

[screen.rows."hold_snm1@ss"]
worst = 225.10709840955406
misses = 0
mean = 249.18132660897646
sigma = 9.118903756859833

[screen.rows."read_held0@ss"]
worst = 799.9996450918887
misses = 0
mean = 799.9997827129658
sigma = 6.034297289147856e-05

[screen.rows."read_held1@ss"]
worst = 799.5288441662128
misses = 0
mean = 799.6856517397583
sigma = 0.0740067316580821

[screen.rows."write_t0@ss"]
worst = 0.7518491077486136
misses = 0
mean = 0.6282375796143036
sigma = 0.05734841922597943

[screen.rows."write_t1@ss"]
worst = 0.7508013894184984
misses = 0
mean = 0.718943455429328
sigma = 0.020486580902112347

[screen.rows."halfselect_held1@ss"]
worst = 799.5288441930522
misses = 0
mean = 799.685651747567
sigma = 0.07400673264806328

[screen.rows."halfselect_duty@ss"]
worst = 0.9993300577625632
misses = 0
mean = 0.9999550687304387
sigma = 0.00014617837754409227
edge = 0.9995165335978065

[screen.rows."write_read_16x2@ss"]
worst = 418.56706608936304
misses = 0
mean = 419.4949719713702
sigma = 0.41592007404517406
read0_ns_mean = 6.081132818401335
read0_ns_sigma = 2.5589479162313933
edge = 13.757976567095515

[violations]
hold_snm0 = -3.174669683084735
hold_snm1 = -0.539815746082151
read_held0 = -7.999970843389806
read_held1 = -7.972822036008982
write_t0 = -0.98391794847514
write_t1 = -0.9848441564788416
halfselect_held1 = -7.9728220360183135
halfselect_duty = -0.6021311850696798
write_read_16x2 = -2.976257689295819

[nominal]

[nominal.tt]
write0_ns = 0.4409945069143646
write0_margin_mv = 421.23390791939033
write0_held_mv = 799.9997793844633
write1_ns = 0.6277107583777308
write1_margin_mv = 424.7636409719322
write1_held_mv = 799.8646903915538
margin_mv = 421.23390791939033
read0_ns = 3.5074059409025864
read_held0_mv = 799.9997793909235
read_q0_mv = 51.043178126269794
read_held1_mv = 799.8646903884442
read_q1_mv = 799.9999866803798
halfselect_qb_mv = 79.84064011526198
halfselect_duty_max = 0.9995793011039495
halfselect_held1_mv = 799.8646903959244
snm0_mv = 446.19055962507224
snm1_mv = 237.56334097337017
leak_q1_pa = 0.02699278005058802
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8748856256345232

[nominal.ss]
write0_ns = 0.6151449918486307
write0_margin_mv = 419.49411120908627
write0_held_mv = 799.9997716525842
write1_ns = 0.7114852325874352
write1_margin_mv = 423.91444276250877
write1_held_mv = 799.7238746226915
margin_mv = 419.49411120908627
read0_ns = 5.015660099066082
read_held0_mv = 799.9997716602143
read_q0_mv = 49.74270380877832
read_held1_mv = 799.7238745205134
read_q1_mv = 799.9999733284317
halfselect_qb_mv = 79.42794029338602
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7238745342516
snm0_mv = 446.5952436995422
snm1_mv = 251.28097791302267
leak_q1_pa = 0.017826492777588132
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.703615473156294

[nominal.ff]
write0_ns = 0.32944473536279517
write0_margin_mv = 421.31692382138607
write0_held_mv = 799.9997696331069
write1_ns = 0.5845484270040942
write1_margin_mv = 410.86587272937317
write1_held_mv = 799.807602781262
margin_mv = 410.86587272937317
read0_ns = 2.4757099338097817
read_held0_mv = 799.9997696391548
read_q0_mv = 52.1436851085367
read_held1_mv = 799.8076027732066
read_q1_mv = 799.9999921228078
halfselect_qb_mv = 80.92552783926449
halfselect_duty_max = 0.9986248379573226
halfselect_held1_mv = 799.8076027777281
snm0_mv = 436.6351304470823
snm1_mv = 208.5262526674532
leak_q1_pa = 0.04422899276316866
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.1391965192617625

[nominal.sf]
write0_ns = 0.26461696796189926
write0_margin_mv = 421.58758341004324
write0_held_mv = 799.9970842787596
write1_ns = 0.56706214570913
write1_margin_mv = 423.83546261124303
write1_held_mv = 799.9699548631135
margin_mv = 421.58758341004324
read0_ns = 1.803432080421743
read_held0_mv = 799.9970843389806
read_q0_mv = 37.660476514231576
read_held1_mv = 799.9699545357964
read_q1_mv = 799.9996325201427
halfselect_qb_mv = 79.83283776590869
halfselect_duty_max = 0.9994452064856887
halfselect_held1_mv = 799.9699547761815
snm0_mv = 384.5321129073097
snm1_mv = 223.56464536865687
leak_q1_pa = 0.14900151154139535
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27630956866400364

[nominal.fs]
write0_ns = 0.8041025762429967
write0_margin_mv = 414.374455153071
write0_held_mv = 799.9999830429296
write1_ns = 0.7577921760579187
write1_margin_mv = 397.6257689295819
write1_held_mv = 797.282203619275
margin_mv = 397.6257689295819
read0_ns = 7.790344241332818
read_held0_mv = 799.999983043275
read_q0_mv = 52.50792276221728
read_held1_mv = 797.2822036008982
read_q1_mv = 799.9999991226817
halfselect_qb_mv = 99.25057110222737
halfselect_duty_max = 0.972113118506968
halfselect_held1_mv = 797.2822036018314
snm0_mv = 377.4669683084735
snm1_mv = 113.9815746082151
leak_q1_pa = 0.014325822249990698
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06139638512049336

[fault_snm1_mv]
tt = 164.83579748648563
ss = 199.62479290555092
ff = 122.64571777209962
sf = 214.10736475668514
fs = 28.38315229581967
