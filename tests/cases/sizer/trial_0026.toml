# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 26
batch = 1
seed = 1
tier = 1
area_um2 = 6.5879
width_nm = 5830
height_nm = 1130
deck = 2
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 475
l1 = 315
l2 = 220
l3 = 340
l4 = 265
l5 = 330
w3 = 1080
w5 = 1130

[violations]
hold_snm0 = -2.4104038705069155
hold_snm1 = -0.8566155632319462
read_held0 = -7.999889442957932
read_held1 = -7.9794926526287675
write_t0 = 0.96
write_t1 = -0.9821464872804492
halfselect_held1 = -7.979492652824921
halfselect_duty = -0.7872136653810735
write_read_16x2 = 4.552695432509469

[nominal]

[nominal.tt]
write0_ns = 0.3514094662926155
write0_margin_mv = 418.55616354714715
write0_held_mv = 799.9993269104963
write1_ns = 0.6164714334313857
write1_margin_mv = 430.35283041140525
write1_held_mv = 799.7624452776739
margin_mv = 418.55616354714715
read0_ns = 17.684660577009637
read_held0_mv = 799.9993269993521
read_q0_mv = 79.39093988493798
read_held1_mv = 799.7624450927805
read_q1_mv = 799.9994857287121
halfselect_qb_mv = 80.98484629294761
halfselect_duty_max = 0.9970205249264836
halfselect_held1_mv = 799.7624454933759
snm0_mv = 411.1693167740171
snm1_mv = 203.93599796886923
leak_q1_pa = 0.2489874625921651
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 8.070141407326192

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -355.26954325094687
write0_held_mv = 799.999427580068
write1_ns = 0.5616776388929026
write1_margin_mv = 430.655041870867
write1_held_mv = 799.3733764556247
margin_mv = -355.26954325094687
read0_ns = 42.125000000000014
read_held0_mv = 799.9994267718611
read_q0_mv = 62.31236331928944
read_held1_mv = 799.3733765991886
read_q1_mv = 799.9996671981883
halfselect_qb_mv = 82.20741599073007
halfselect_duty_max = 0.9936247719451785
halfselect_held1_mv = 799.3733768759791
snm0_mv = 405.2048017480393
snm1_mv = 205.84611764531775
leak_q1_pa = 0.07036688939865421
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 10.67186266771902

[nominal.ff]
write0_ns = 0.2479251356038823
write0_margin_mv = 416.6212092948828
write0_held_mv = 799.9991674801835
write1_ns = 0.6046156729900218
write1_margin_mv = 409.8381160127897
write1_held_mv = 799.8180911817855
margin_mv = 409.8381160127897
read0_ns = 1.4956418034271906
read_held0_mv = 799.9991676136349
read_q0_mv = 97.14370205732992
read_held1_mv = 799.8180907853908
read_q1_mv = 799.9991481219314
halfselect_qb_mv = 81.51038977800728
halfselect_duty_max = 0.9980058157816529
halfselect_held1_mv = 799.818091401798
snm0_mv = 418.22581172942085
snm1_mv = 201.75580932512395
leak_q1_pa = 0.8928639078087386
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 2.8100324569856223

[nominal.sf]
write0_ns = 0.21067357202816162
write0_margin_mv = 283.10092695724865
write0_held_mv = 799.9889431798148
write1_ns = 0.42870362670650763
write1_margin_mv = 429.8910128111341
write1_held_mv = 799.9364181716809
margin_mv = 283.10092695724865
read0_ns = 26.239983804314562
read_held0_mv = 799.9889442957932
read_q0_mv = 61.02535379571519
read_held1_mv = 799.9364131979428
read_q1_mv = 799.988522069096
halfselect_qb_mv = 80.55595153803797
halfselect_duty_max = 0.9906213665381074
halfselect_held1_mv = 799.9364233520189
snm0_mv = 301.04038705069155
snm1_mv = 145.66155632319462
leak_q1_pa = 1.463517241423462
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.7139578218151432

[nominal.fs]
write0_ns = 0.6271163472065258
write0_margin_mv = 413.32200747358803
write0_held_mv = 799.9999589226403
write1_ns = 0.8926756359775396
write1_margin_mv = 393.99453998388566
write1_held_mv = 797.9492665409513
margin_mv = 393.99453998388566
read0_ns = 3.8137957720169737
read_held0_mv = 799.9999589241955
read_q0_mv = 54.92625895033807
read_held1_mv = 797.9492652628768
read_q1_mv = 799.99997377145
halfselect_qb_mv = 86.65421903052072
halfselect_duty_max = 0.9932301733642817
halfselect_held1_mv = 797.9492652824921
snm0_mv = 488.5983513213029
snm1_mv = 217.23176908144998
leak_q1_pa = 0.047921736023859296
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.20537888221846365

[fault_snm1_mv]
tt = 200.29504807832666
ss = 202.07047018868195
ff = 197.99020315323358
sf = 145.17870759773425
fs = 172.47238060942996
