# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 180
batch = 11
seed = 1
tier = 2
area_um2 = 6.1332
width_nm = 5380
height_nm = 1140
deck = 0
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 275
l2 = 295
l3 = 285
l4 = 255
l5 = 195
w3 = 480
w5 = 990

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.6431236845637
misses = 0
mean = 468.06196100459886
sigma = 9.01885896603013

[screen.rows."hold_snm1@ss"]
worst = 209.68860433240957
misses = 0
mean = 231.0432281652684
sigma = 7.8096630959688

[screen.rows."read_held0@ss"]
worst = 799.9996956500336
misses = 0
mean = 799.9998179893656
sigma = 5.244405502166197e-05

[screen.rows."read_held1@ss"]
worst = 799.3734865466511
misses = 0
mean = 799.5892957635679
sigma = 0.10158656401106936

[screen.rows."write_t0@ss"]
worst = 0.7433192226594993
misses = 0
mean = 0.6116868663975468
sigma = 0.060346664819575374

[screen.rows."write_t1@ss"]
worst = 0.7791983293950722
misses = 0
mean = 0.7401952245136011
sigma = 0.021234805013951696

[screen.rows."halfselect_held1@ss"]
worst = 799.3734866376992
misses = 0
mean = 799.5892958222712
sigma = 0.10158656140310424

[screen.rows."halfselect_duty@ss"]
worst = 0.9985224585980177
misses = 0
mean = 0.9996903347006688
sigma = 0.0003565054053450401
edge = 0.9986208184846337

[screen.rows."write_read_16x2@ss"]
worst = 407.34614725274275
misses = 0
mean = 417.41179296969744
sigma = 2.171198222665287
read0_ns_mean = 6.78382438905682
read0_ns_sigma = 4.240560740337357
edge = 19.505506610068892

[violations]
hold_snm0 = -3.315532381056686
hold_snm1 = -0.3936028955106609
read_held0 = -7.999974079446289
read_held1 = -7.964583494192095
write_t0 = -0.9840581955306275
write_t1 = -0.9837969355050814
halfselect_held1 = -7.964583494458189
halfselect_duty = -0.4299130355417724
write_read_16x2 = -2.977982784387825

[nominal]

[nominal.tt]
write0_ns = 0.4259303035053108
write0_margin_mv = 419.5867071274583
write0_held_mv = 799.9998173458912
write1_ns = 0.6410005475188143
write1_margin_mv = 423.9515911015892
write1_held_mv = 799.8260200838433
margin_mv = 419.5867071274583
read0_ns = 3.5593317714564563
read_held0_mv = 799.9998173519671
read_q0_mv = 53.54089519255804
read_held1_mv = 799.826019927689
read_q1_mv = 799.9999274180806
halfselect_qb_mv = 81.65010428434871
halfselect_duty_max = 0.9991907197982073
halfselect_held1_mv = 799.826019969431
snm0_mv = 480.7034774166304
snm1_mv = 219.11083168226233
leak_q1_pa = 0.06156338459850641
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.9953824744876445

[nominal.ss]
write0_ns = 0.5990560323017267
write0_margin_mv = 417.86508891828873
write0_held_mv = 799.9998083790779
write1_ns = 0.7346915538921053
write1_margin_mv = 423.055320723599
write1_held_mv = 799.6420943075547
margin_mv = 417.86508891828873
read0_ns = 4.939925655071576
read_held0_mv = 799.9998083860042
read_q0_mv = 49.03747532689698
read_held1_mv = 799.6420939614337
read_q1_mv = 799.9999085545959
halfselect_qb_mv = 81.03962083288961
halfselect_duty_max = 0.9996577091515064
halfselect_held1_mv = 799.6420940136039
snm0_mv = 467.23502768398487
snm1_mv = 232.6055048419728
leak_q1_pa = 0.036016545648664966
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 5.462279663246514

[nominal.ff]
write0_ns = 0.3185985421606503
write0_margin_mv = 419.7070775337508
write0_held_mv = 799.9998079921684
write1_ns = 0.5937517413349696
write1_margin_mv = 410.7075840265527
write1_held_mv = 799.76610773377
margin_mv = 410.7075840265527
read0_ns = 2.6070898489822554
read_held0_mv = 799.9998079983526
read_q0_mv = 57.872975801596255
read_held1_mv = 799.7661076853777
read_q1_mv = 799.9999380274338
halfselect_qb_mv = 83.39007271163953
halfselect_duty_max = 0.9976539751514792
halfselect_held1_mv = 799.7661077220824
snm0_mv = 483.93871667770276
snm1_mv = 190.465126544606
leak_q1_pa = 0.10864226185347547
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.34192028520654816

[nominal.sf]
write0_ns = 0.2522135503440541
write0_margin_mv = 420.19342594319136
write0_held_mv = 799.9974078632711
write1_ns = 0.5746478703646574
write1_margin_mv = 422.9423391159336
write1_held_mv = 799.9626803738698
margin_mv = 420.19342594319136
read0_ns = 2.0470482706956403
read_held0_mv = 799.9974079446289
read_q0_mv = 46.55944848596675
read_held1_mv = 799.9626795890243
read_q1_mv = 799.9987388193805
halfselect_qb_mv = 81.53269837011209
halfselect_duty_max = 0.9986431961879134
halfselect_held1_mv = 799.9626804492138
snm0_mv = 391.5532381056686
snm1_mv = 199.7805280508572
leak_q1_pa = 0.250453087088931
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.4644421640305636

[nominal.fs]
write0_ns = 0.7970902234686328
write0_margin_mv = 412.84937549471647
write0_held_mv = 799.999986977144
write1_ns = 0.8101532247459318
write1_margin_mv = 397.79827843878246
write1_held_mv = 796.4583464422507
margin_mv = 397.79827843878246
read0_ns = 7.008250853117474
read_held0_mv = 799.9999869773904
read_q0_mv = 45.15517111997805
read_held1_mv = 796.4583494192095
read_q1_mv = 799.9999945185003
halfselect_qb_mv = 115.61686541737657
halfselect_duty_max = 0.9548913035541773
halfselect_held1_mv = 796.458349445819
snm0_mv = 434.64428568369044
snm1_mv = 99.36028955106609
leak_q1_pa = 0.025058947972222967
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.10739549839228296

[fault_snm1_mv]
tt = 149.71772669132207
ss = 187.29658691354817
ff = 102.53452960807806
sf = 192.44329599494102
fs = 9.567408622019453
