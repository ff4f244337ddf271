# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 284
batch = 17
seed = 1
tier = 2
area_um2 = 6.110550000000001
width_nm = 5505
height_nm = 1110
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 195
w3 = 470
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.5918048127335
misses = 0
mean = 458.54263267821193
sigma = 8.673563360862808

[screen.rows."hold_snm1@ss"]
worst = 215.9883376499049
misses = 0
mean = 239.34499711725547
sigma = 8.837929478430036

[screen.rows."read_held0@ss"]
worst = 799.9996858345
misses = 0
mean = 799.9998095371839
sigma = 5.360786042772547e-05

[screen.rows."read_held1@ss"]
worst = 799.4238876857638
misses = 0
mean = 799.6185194366019
sigma = 0.09169300430456255

[screen.rows."write_t0@ss"]
worst = 0.7929979186537999
misses = 0
mean = 0.6320297149135337
sigma = 0.07305417708839934

[screen.rows."write_t1@ss"]
worst = 0.7573284649355401
misses = 0
mean = 0.7249212074169803
sigma = 0.021415849284285964

[screen.rows."halfselect_held1@ss"]
worst = 799.4238877206486
misses = 0
mean = 799.6185194575636
sigma = 0.0916930037504689

[screen.rows."halfselect_duty@ss"]
worst = 0.9997337590903044
misses = 0
mean = 0.9999782827605183
sigma = 7.359585475913163e-05
edge = 0.9997574951962409

[screen.rows."write_read_16x2@ss"]
worst = 416.16464707721974
misses = 0
mean = 417.00871632882394
sigma = 0.38642368756530626
read0_ns_mean = 6.467127184996743
read0_ns_sigma = 3.441452775080233
edge = 16.791485510237443

[violations]
hold_snm0 = -3.2867908715596665
hold_snm1 = -0.45386591706228446
read_held0 = -7.999973071385758
read_held1 = -7.967833054095295
write_t0 = -0.9825749562692421
write_t1 = -0.9843532843380988
halfselect_held1 = -7.9678330541380955
halfselect_duty = -0.5224342615753408
write_read_16x2 = -2.978417119682639

[nominal]

[nominal.tt]
write0_ns = 0.4432374820065448
write0_margin_mv = 418.6057779000803
write0_held_mv = 799.9998062925189
write1_ns = 0.6313866843470493
write1_margin_mv = 424.1844231616796
write1_held_mv = 799.8364567273968
margin_mv = 418.6057779000803
read0_ns = 3.539481389470396
read_held0_mv = 799.9998062978101
read_q0_mv = 48.95776964877228
read_held1_mv = 799.836456638499
read_q1_mv = 799.9999771600076
halfselect_qb_mv = 81.60790580666452
halfselect_duty_max = 0.9995025489479303
halfselect_held1_mv = 799.8364566520446
snm0_mv = 467.6194689753488
snm1_mv = 226.04315250744264
leak_q1_pa = 0.02210027337904109
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.7163104899043238

[nominal.ss]
write0_ns = 0.6146423940479782
write0_margin_mv = 417.01077892098755
write0_held_mv = 799.9997996219909
write1_ns = 0.7178541646555772
write1_margin_mv = 423.2719953605415
write1_held_mv = 799.6659897636549
margin_mv = 417.01077892098755
read0_ns = 4.99306218759277
read_held0_mv = 799.9997996282086
read_q0_mv = 48.10216433902965
read_held1_mv = 799.665989414798
read_q1_mv = 799.999967326574
halfselect_qb_mv = 80.93240257131384
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6659894308153
snm0_mv = 458.19210726936785
snm1_mv = 241.33187899345566
leak_q1_pa = 0.015161373930505491
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.3001347514790993

[nominal.ff]
write0_ns = 0.33375929952606675
write0_margin_mv = 418.65174158573603
write0_held_mv = 799.9997974516597
write1_ns = 0.5890362759993337
write1_margin_mv = 410.8040146681332
write1_held_mv = 799.783602590709
margin_mv = 410.8040146681332
read0_ns = 2.516613290913469
read_held0_mv = 799.9997974564742
read_q0_mv = 49.55125391683149
read_held1_mv = 799.7836025676636
read_q1_mv = 799.9999823948833
halfselect_qb_mv = 83.30641567691802
halfselect_duty_max = 0.9982184022665024
halfselect_held1_mv = 799.7836025795693
snm0_mv = 469.22739777475715
snm1_mv = 198.326558542416
leak_q1_pa = 0.03510029313413326
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.11046747842085287

[nominal.sf]
write0_ns = 0.25281716777610796
write0_margin_mv = 418.9277136897243
write0_held_mv = 799.9973070860516
write1_ns = 0.5673628880753938
write1_margin_mv = 423.26026008093834
write1_held_mv = 799.9649893159252
margin_mv = 418.9277136897243
read0_ns = 1.8096007762359108
read_held0_mv = 799.9973071385758
read_q0_mv = 36.42974439053914
read_held1_mv = 799.9649889022245
read_q1_mv = 799.9994555980775
halfselect_qb_mv = 81.57075054723023
halfselect_duty_max = 0.9989987481385469
halfselect_held1_mv = 799.9649893028891
snm0_mv = 388.67908715596667
snm1_mv = 207.21291528068306
leak_q1_pa = 0.11134831973495148
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2064851952114491

[nominal.fs]
write0_ns = 0.8712521865378928
write0_margin_mv = 411.8997848325098
write0_held_mv = 799.9999860621878
write1_ns = 0.7823357830950641
write1_margin_mv = 397.8417119682639
write1_held_mv = 796.7833021185534
margin_mv = 397.8417119682639
read0_ns = 8.149474974445923
read_held0_mv = 799.999986062549
read_q0_mv = 46.60271000784766
read_held1_mv = 796.7833054095295
read_q1_mv = 799.9999982268082
halfselect_qb_mv = 108.22324723247242
halfselect_duty_max = 0.9641434261575341
halfselect_held1_mv = 796.7833054138096
snm0_mv = 412.4267875302972
snm1_mv = 105.38659170622844
leak_q1_pa = 0.013780551583637312
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.059059510682004344

[fault_snm1_mv]
tt = 147.66524644836798
ss = 185.29938714086413
ff = 102.64964405730818
sf = 197.69605495498672
fs = 9.276896304609219
