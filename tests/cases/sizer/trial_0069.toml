# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 69
batch = 4
seed = 1
tier = 2
area_um2 = 6.4917500000000015
width_nm = 5645
height_nm = 1150
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 305
l2 = 245
l3 = 340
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
worst = 456.63771783483924
misses = 0
mean = 479.0861551597809
sigma = 10.847277256672267

[screen.rows."hold_snm1@ss"]
worst = 187.94033396363346
misses = 0
mean = 207.6519310903923
sigma = 7.19281263567621

[screen.rows."read_held0@ss"]
worst = 799.9996906254887
misses = 0
mean = 799.9998273568317
sigma = 5.429207174634885e-05

[screen.rows."read_held1@ss"]
worst = 799.0665227829285
misses = 0
mean = 799.4201685593554
sigma = 0.16364809157693588

[screen.rows."write_t0@ss"]
worst = 0.8982425132161627
misses = 0
mean = 0.6844243960820471
sigma = 0.09887677411710011

[screen.rows."write_t1@ss"]
worst = 0.8779425444499509
misses = 0
mean = 0.8056832657406071
sigma = 0.04213209072503411

[screen.rows."halfselect_held1@ss"]
worst = 799.0665230724279
misses = 0
mean = 799.4201686935281
sigma = 0.16364817483501873

[screen.rows."halfselect_duty@ss"]
worst = 0.9945799456909299
misses = 0
mean = 0.9970414799560482
sigma = 0.0008643646473170378
edge = 0.9944483860140971

[screen.rows."write_read_16x2@ss"]
worst = 394.22038130534406
misses = 0
mean = 415.7508714953213
sigma = 4.597941555860692
read0_ns_mean = 7.803323127919673
read0_ns_sigma = 4.622806474927033
edge = 21.67174255270077

[violations]
hold_snm0 = -3.2051456767217634
hold_snm1 = -0.3498648733266772
read_held0 = -7.9999603087466316
read_held1 = -7.9582154997212164
write_t0 = -0.980843544774599
write_t1 = -0.9820098027404452
halfselect_held1 = -7.958215501862664
halfselect_duty = -0.36459658941626505
write_read_16x2 = -2.972166735602953

[nominal]

[nominal.tt]
write0_ns = 0.46917637499935694
write0_margin_mv = 418.46734967282276
write0_held_mv = 799.9997605234976
write1_ns = 0.6589638580054498
write1_margin_mv = 426.3112410264703
write1_held_mv = 799.8084923312906
margin_mv = 418.46734967282276
read0_ns = 3.7548647653227647
read_held0_mv = 799.9997605317174
read_q0_mv = 55.172155223181335
read_held1_mv = 799.8084916870697
read_q1_mv = 799.9998357551667
halfselect_qb_mv = 91.97977293220762
halfselect_duty_max = 0.9978933921083808
halfselect_held1_mv = 799.8084918296422
snm0_mv = 491.8835569437531
snm1_mv = 203.6666734534539
leak_q1_pa = 0.0805024449879177
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 2.6091038786711738

[nominal.ss]
write0_ns = 0.6590329188309116
write0_margin_mv = 416.70810797638813
write0_held_mv = 799.9998168926734
write1_ns = 0.7858823549972271
write1_margin_mv = 425.6028135357418
write1_held_mv = 799.5067095435347
margin_mv = 416.70810797638813
read0_ns = 5.775021048566217
read_held0_mv = 799.9998168993511
read_q0_mv = 49.915676711991104
read_held1_mv = 799.5067062236874
read_q1_mv = 799.9997972686062
halfselect_qb_mv = 89.73423365210655
halfselect_duty_max = 0.9975429968908429
halfselect_held1_mv = 799.5067064006859
snm0_mv = 477.1383521486198
snm1_mv = 209.19594263131063
leak_q1_pa = 0.043542643449190344
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 6.605427631578947

[nominal.ff]
write0_ns = 0.33906876130660635
write0_margin_mv = 418.5814134562301
write0_held_mv = 799.9996673043353
write1_ns = 0.6006386471822225
write1_margin_mv = 411.12488561483707
write1_held_mv = 799.7865852404432
margin_mv = 411.12488561483707
read0_ns = 2.674125985765315
read_held0_mv = 799.9996673164864
read_q0_mv = 61.369404520079165
read_held1_mv = 799.7865849850841
read_q1_mv = 799.9998559152215
halfselect_qb_mv = 96.08369728804564
halfselect_duty_max = 0.9971493724733591
halfselect_held1_mv = 799.786585116017
snm0_mv = 503.55310300775915
snm1_mv = 189.5622613789929
leak_q1_pa = 0.1533159450090027
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.48251259093452714

[nominal.sf]
write0_ns = 0.2605514105591862
write0_margin_mv = 418.823294712327
write0_held_mv = 799.9960306865089
write1_ns = 0.5781979940173017
write1_margin_mv = 425.4343437034637
write1_held_mv = 799.9633554044174
margin_mv = 418.823294712327
read0_ns = 2.421880603189493
read_held0_mv = 799.9960308746631
read_q0_mv = 57.10532187437764
read_held1_mv = 799.9633535786224
read_q1_mv = 799.9973589961788
halfselect_qb_mv = 91.99409970891288
halfselect_duty_max = 0.9953248025849462
halfselect_held1_mv = 799.9633562706127
snm0_mv = 380.5145676721763
snm1_mv = 177.63895204126936
leak_q1_pa = 0.3237390824167852
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.6003442870940995

[nominal.fs]
write0_ns = 0.9578227612700481
write0_margin_mv = 411.6541083489971
write0_held_mv = 799.9999855567479
write1_ns = 0.8995098629777374
write1_margin_mv = 397.2166735602953
write1_held_mv = 795.8215540809558
margin_mv = 397.2166735602953
read0_ns = 7.694742420289089
read_held0_mv = 799.9999855569373
read_q0_mv = 42.306537825320625
read_held1_mv = 795.8215499721216
read_q1_mv = 799.9999866772279
halfselect_qb_mv = 131.1031746031747
halfselect_duty_max = 0.9483596589416265
halfselect_held1_mv = 795.8215501862664
snm0_mv = 479.5753791229697
snm1_mv = 94.98648733266772
leak_q1_pa = 0.030306920167921803
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.12988729211119124

[fault_snm1_mv]
tt = 120.6509870146442
ss = 154.7108841176308
ff = 78.09324053100737
sf = 170.0884481338607
fs = 2.464264039135332e-07
