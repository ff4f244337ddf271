# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 286
batch = 17
seed = 1
tier = 2
area_um2 = 5.9619
width_nm = 5845
height_nm = 1020
deck = 3
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 200
l4 = 160
l5 = 195
w3 = 945
w5 = 990

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 426.21713554822827
misses = 0
mean = 444.4226571205781
sigma = 8.873100267835456

[screen.rows."hold_snm1@ss"]
worst = 214.4798148569055
misses = 0
mean = 242.1928080736926
sigma = 9.83771872406648

[screen.rows."read_held0@ss"]
worst = 799.9995646250801
misses = 0
mean = 799.9997593623114
sigma = 7.704005327471059e-05

[screen.rows."read_held1@ss"]
worst = 799.0517553462162
misses = 0
mean = 799.4143501536771
sigma = 0.1679991455541615

[screen.rows."write_t0@ss"]
worst = 0.8902158359530077
misses = 0
mean = 0.6982162359055549
sigma = 0.091146468733516

[screen.rows."write_t1@ss"]
worst = 0.8724213427218928
misses = 0
mean = 0.7931832649394046
sigma = 0.04356872763234981

[screen.rows."halfselect_held1@ss"]
worst = 799.0517553687173
misses = 0
mean = 799.4143501677224
sigma = 0.1679991455217136

[screen.rows."halfselect_duty@ss"]
worst = 0.9993438310921192
misses = 0
mean = 0.9999498034982631
sigma = 0.00017080233462340796
edge = 0.9994373964943929

[screen.rows."write_read_16x2@ss"]
worst = 132.0181751705562
misses = 0
mean = 405.45923780585906
sigma = 58.42612246369156
read0_ns_mean = 9.199835762503941
read0_ns_sigma = 7.74998577217172
edge = 32.4497930790191

[violations]
hold_snm0 = -2.9695433008613055
hold_snm1 = -0.45783362020326296
read_held0 = -7.99992314896627
read_held1 = -7.959671993296728
write_t0 = -0.9800452034760587
write_t1 = -0.9823750351999914
halfselect_held1 = -7.959671993352259
halfselect_duty = -0.5518860713988538
write_read_16x2 = -2.9642518023587825

[nominal]

[nominal.tt]
write0_ns = 0.4847133105303225
write0_margin_mv = 420.13009424403486
write0_held_mv = 799.9995816967895
write1_ns = 0.6381705643371873
write1_margin_mv = 427.63653367870734
write1_held_mv = 799.8387018303172
margin_mv = 420.13009424403486
read0_ns = 3.4841091794520906
read_held0_mv = 799.999581708721
read_q0_mv = 50.474213444939025
read_held1_mv = 799.8387018119228
read_q1_mv = 799.9999915398654
halfselect_qb_mv = 103.35292012363763
halfselect_duty_max = 0.999575262889266
halfselect_held1_mv = 799.8387018202473
snm0_mv = 438.81868133513046
snm1_mv = 235.71801534916875
leak_q1_pa = 0.02698015422186728
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.874476399314048

[nominal.ss]
write0_ns = 0.6764803661812255
write0_margin_mv = 418.33125559403265
write0_held_mv = 799.9997446157945
write1_ns = 0.7671696621122379
write1_margin_mv = 427.08402815662373
write1_held_mv = 799.503380916805
margin_mv = 418.33125559403265
read0_ns = 5.817679178456359
read_held0_mv = 799.9997446243378
read_q0_mv = 49.65225472840512
read_held1_mv = 799.5033811535787
read_q1_mv = 799.9999858143399
halfselect_qb_mv = 98.2841637010677
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5033811649689
snm0_mv = 443.95844632024904
snm1_mv = 245.04813599687026
leak_q1_pa = 0.01787394017516153
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.7116586617540626

[nominal.ff]
write0_ns = 0.35394092508261465
write0_margin_mv = 420.2632923480683
write0_held_mv = 799.9990803011823
write1_ns = 0.5761939660234248
write1_margin_mv = 410.79974866394485
write1_held_mv = 799.8282106469314
margin_mv = 410.79974866394485
read0_ns = 2.4672211314445605
read_held0_mv = 799.9990803244668
read_q0_mv = 51.13151733776727
read_held1_mv = 799.8282106438486
read_q1_mv = 799.9999941495995
halfselect_qb_mv = 112.0717786442462
halfselect_duty_max = 0.9991392828524113
halfselect_held1_mv = 799.8282106503856
snm0_mv = 427.58514775841456
snm1_mv = 218.87062559683818
leak_q1_pa = 0.04447700888143835
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.13997783437473554

[nominal.sf]
write0_ns = 0.2749877401143088
write0_margin_mv = 420.2048240247176
write0_held_mv = 799.9923146985874
write1_ns = 0.5589455802273449
write1_margin_mv = 427.1817920883585
write1_held_mv = 799.9740664205821
margin_mv = 420.2048240247176
read0_ns = 2.032457540594578
read_held0_mv = 799.992314896627
read_q0_mv = 42.308780606262616
read_held1_mv = 799.9740663170296
read_q1_mv = 799.999809843367
halfselect_qb_mv = 103.6727610455089
halfselect_duty_max = 0.9989719139412045
halfselect_held1_mv = 799.9740665302762
snm0_mv = 356.95433008613054
snm1_mv = 233.23334009438219
leak_q1_pa = 0.14894942917953458
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2762129867247207

[nominal.fs]
write0_ns = 0.9977398261970603
write0_margin_mv = 413.3410607276011
write0_held_mv = 799.9999771430548
write1_ns = 0.8812482400004313
write1_margin_mv = 396.42518023587826
write1_held_mv = 795.9671993433492
margin_mv = 396.42518023587826
read0_ns = 8.11979859074701
read_held0_mv = 799.9999771435256
read_q0_mv = 47.95276338046712
read_held1_mv = 795.9671993296728
read_q1_mv = 799.9999993481234
halfselect_qb_mv = 133.37331081081092
halfselect_duty_max = 0.9670886071398854
halfselect_held1_mv = 795.9671993352259
snm0_mv = 382.9666264408573
snm1_mv = 105.7833620203263
leak_q1_pa = 0.014774206164025472
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.0633180305930896

[fault_snm1_mv]
tt = 125.24431466608299
ss = 138.81972135433747
ff = 110.27518787937537
sf = 214.01352005779464
fs = 3.662252435573345e-07
