# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 247
batch = 15
seed = 1
tier = 2
area_um2 = 5.994300000000001
width_nm = 5655
height_nm = 1060
deck = 1
place = 3

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 150
l3 = 275
l4 = 190
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.3929414863176
misses = 0
mean = 467.49020623291045
sigma = 9.446654280472071

[screen.rows."hold_snm1@ss"]
worst = 198.81488882791578
misses = 0
mean = 223.0242561007646
sigma = 9.318643984670825

[screen.rows."read_held0@ss"]
worst = 799.9996916642905
misses = 0
mean = 799.9998280320392
sigma = 5.4094323522985603e-05

[screen.rows."read_held1@ss"]
worst = 799.0643747586032
misses = 0
mean = 799.4186403518044
sigma = 0.1640960471065475

[screen.rows."write_t0@ss"]
worst = 1.5491636297554336
misses = 0
mean = 0.9229848972018502
sigma = 0.27913593633964495

[screen.rows."write_t1@ss"]
worst = 0.869813606084989
misses = 0
mean = 0.7897519514739937
sigma = 0.0458413882091499

[screen.rows."halfselect_held1@ss"]
worst = 799.0643748531784
misses = 0
mean = 799.4186404080602
sigma = 0.1640960449761651

[screen.rows."halfselect_duty@ss"]
worst = 0.9958364870399237
misses = 0
mean = 0.9982734501827508
sigma = 0.0007950657526693569
edge = 0.9958882529247427

[screen.rows."write_read_16x2@ss"]
worst = 412.3545107359302
misses = 0
mean = 413.7171741888584
sigma = 0.44967529054007394
read0_ns_mean = 8.481053712403927
read0_ns_sigma = 3.979355611724688
edge = 20.41912054757799

[violations]
hold_snm0 = -3.185748966782991
hold_snm1 = -0.3837146831604328
read_held0 = -7.999960479235222
read_held1 = -7.958672368851889
write_t0 = -0.9703575689354389
write_t1 = -0.9821057573249848
halfselect_held1 = -7.958672369110683
halfselect_duty = -0.42592415301501707
write_read_16x2 = -2.964755359061012

[nominal]

[nominal.tt]
write0_ns = 0.5284600117591669
write0_margin_mv = 415.46764943013295
write0_held_mv = 799.9997612315871
write1_ns = 0.6443485508840325
write1_margin_mv = 427.07088509838206
write1_held_mv = 799.8084184214009
margin_mv = 415.46764943013295
read0_ns = 3.861669099211241
read_held0_mv = 799.9997612380478
read_q0_mv = 48.735780094338544
read_held1_mv = 799.8084183694947
read_q1_mv = 799.9999632894604
halfselect_qb_mv = 91.97878696698768
halfselect_duty_max = 0.9986446518450975
halfselect_held1_mv = 799.808418399178
snm0_mv = 474.15006088982705
snm1_mv = 217.21786327481436
leak_q1_pa = 0.03534455714215845
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.1455337690631808

[nominal.ss]
write0_ns = 0.8503741688739321
write0_margin_mv = 413.79729094463806
write0_held_mv = 799.9998176036897
write1_ns = 0.7616880568148332
write1_margin_mv = 426.49962560832887
write1_held_mv = 799.5054129527322
margin_mv = 413.79729094463806
read0_ns = 6.560988043458565
read_held0_mv = 799.9998176084302
read_q0_mv = 41.31658069226871
read_held1_mv = 799.5054125238308
read_q1_mv = 799.9999436603046
halfselect_qb_mv = 89.61156351791539
halfselect_duty_max = 0.9984044674783945
halfselect_held1_mv = 799.5054125694236
snm0_mv = 466.5335458656242
snm1_mv = 225.34536112535625
leak_q1_pa = 0.022583497572004063
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.425076050316534

[nominal.ff]
write0_ns = 0.353954765834942
write0_margin_mv = 415.4950911450086
write0_held_mv = 799.999666999008
write1_ns = 0.589721970389391
write1_margin_mv = 410.69281005165146
write1_held_mv = 799.7873224644547
margin_mv = 410.69281005165146
read0_ns = 2.4237308354072695
read_held0_mv = 799.9996670103144
read_q0_mv = 59.02253036791113
read_held1_mv = 799.7873224336776
read_q1_mv = 799.9999731885179
halfselect_qb_mv = 96.06864901256739
halfselect_duty_max = 0.9980704486370087
halfselect_held1_mv = 799.7873224573058
snm0_mv = 477.3248348303921
snm1_mv = 198.8589326295245
leak_q1_pa = 0.059685546435761516
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18784104712899397

[nominal.sf]
write0_ns = 0.24881839013665363
write0_margin_mv = 415.4389091890462
write0_held_mv = 799.9960478186539
write1_ns = 0.5645715406544696
write1_margin_mv = 426.45537999556524
write1_held_mv = 799.9649282509755
margin_mv = 415.4389091890462
read0_ns = 1.8613190445603607
read_held0_mv = 799.9960479235222
read_q0_mv = 42.61988989665944
read_held1_mv = 799.9649278346782
read_q1_mv = 799.9990419831721
halfselect_qb_mv = 91.98682825472093
halfselect_duty_max = 0.9974063886329532
halfselect_held1_mv = 799.9649288193223
snm0_mv = 378.57489667829907
snm1_mv = 194.71752709995596
leak_q1_pa = 0.2147078088238219
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.39815383910148033

[nominal.fs]
write0_ns = 1.4821215532280583
write0_margin_mv = 406.478854825842
write0_held_mv = 799.999985636073
write1_ns = 0.8947121337507582
write1_margin_mv = 396.4755359061012
write1_held_mv = 795.8672303935316
margin_mv = 396.4755359061012
read0_ns = 11.404755540425171
read_held0_mv = 799.9999856362209
read_q0_mv = 35.88513157060836
read_held1_mv = 795.8672368851888
read_q1_mv = 799.9999976456512
halfselect_qb_mv = 130.5974458634093
halfselect_duty_max = 0.9544924153015018
halfselect_held1_mv = 795.8672369110683
snm0_mv = 432.22029366728293
snm1_mv = 98.37146831604328
leak_q1_pa = 0.015536833972151776
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06658668322094762

[fault_snm1_mv]
tt = 124.5371408639394
ss = 161.1041228545142
ff = 81.33996716725336
sf = 184.68352248447948
fs = 1.9208566092773356e-07
