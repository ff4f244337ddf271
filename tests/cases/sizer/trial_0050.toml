# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 50
batch = 3
seed = 1
tier = 2
area_um2 = 5.853400000000001
width_nm = 5180
height_nm = 1130
deck = 0
place = 2
refused = "tier 3 screen: write_t0@ss: 12 of 24 copies miss; write_read_16x2@ss: 12 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 665
l1 = 150
l2 = 260
l3 = 195
l4 = 285
l5 = 225
w3 = 470
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 412.19449202645
misses = 0
mean = 431.9321029926069
sigma = 10.079968349819636

[screen.rows."hold_snm1@ss"]
worst = 241.94554513721351
misses = 0
mean = 255.1656288036799
sigma = 7.514014961639344

[screen.rows."read_held0@ss"]
worst = 799.9992734240859
misses = 0
mean = 799.9995433201609
sigma = 0.00011569124338487875

[screen.rows."read_held1@ss"]
worst = 799.5525426321824
misses = 0
mean = 799.716393625807
sigma = 0.06480346792421426

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 12
mean = 49.16535668625798
sigma = 49.8849747458405

[screen.rows."write_t1@ss"]
worst = 0.6787680090430115
misses = 0
mean = 0.6274443067737074
sigma = 0.022470305272962142

[screen.rows."halfselect_held1@ss"]
worst = 799.5525426902059
misses = 0
mean = 799.7163936943631
sigma = 0.06480346874010808

[screen.rows."halfselect_duty@ss"]
worst = 0.9996982496231794
misses = 0
mean = 0.9999751884412641
sigma = 7.210879269127665e-05
edge = 0.9997588620631903

[screen.rows."write_read_16x2@ss"]
worst = -233.4053655375985
misses = 12
mean = 138.20126421996378
sigma = 244.19106056165384

[violations]
hold_snm0 = -2.8975750749563374
hold_snm1 = -0.8483085906726316
read_held0 = -7.999940032950535
read_held1 = -7.980896569939371
write_t0 = -0.9918285223742785
write_t1 = -0.9862872666881628
halfselect_held1 = -7.98089656998947
halfselect_duty = -0.7636291039586063
write_read_16x2 = -0.4792484963937673

[nominal]

[nominal.tt]
write0_ns = 0.21814564296185956
write0_margin_mv = 416.7524577663956
write0_held_mv = 799.9995995773857
write1_ns = 0.5967596022965296
write1_margin_mv = 423.07399994941153
write1_held_mv = 799.8754167896836
margin_mv = 416.7524577663956
read0_ns = 1.6134092851100945
read_held0_mv = 799.9995995994108
read_q0_mv = 67.68199031241917
read_held1_mv = 799.875416515535
read_q1_mv = 799.9997094463532
halfselect_qb_mv = 79.58749546279498
halfselect_duty_max = 0.9996966384351254
halfselect_held1_mv = 799.8754166548056
snm0_mv = 449.066466232253
snm1_mv = 243.94882829649137
leak_q1_pa = 0.603296926304786
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 19.553137957692037

[nominal.ss]
write0_ns = 0.33350439854367586
write0_margin_mv = 147.92484963937673
write0_held_mv = 799.9995751865873
write1_ns = 0.6248814956810378
write1_margin_mv = 422.3888042364813
write1_held_mv = 799.7205968592637
margin_mv = 147.92484963937673
read0_ns = 36.465391210234515
read_held0_mv = 799.9995752155847
read_q0_mv = 69.56554020427338
read_held1_mv = 799.7205966924066
read_q1_mv = 799.9998729808433
halfselect_qb_mv = 79.20881284070266
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7205967571824
snm0_mv = 433.56525541837925
snm1_mv = 255.23817751711286
leak_q1_pa = 0.09682792762033543
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 14.688815789473685

[nominal.ff]
write0_ns = 0.14634809044065555
write0_margin_mv = 415.16142910780377
write0_held_mv = 799.9995954980147
write1_ns = 0.5411936711914223
write1_margin_mv = 409.5298333124381
write1_held_mv = 799.8442444981438
margin_mv = 409.5298333124381
read0_ns = 1.115718398867898
read_held0_mv = 799.9995955167054
read_q0_mv = 67.77927657236692
read_held1_mv = 799.8442438582073
read_q1_mv = 799.9992644744473
halfselect_qb_mv = 80.46333164123233
halfselect_duty_max = 0.9991890294477344
halfselect_held1_mv = 799.8442441759447
snm0_mv = 462.8544709235364
snm1_mv = 225.10305715614794
leak_q1_pa = 3.8592044056956487
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 12.145736369567413

[nominal.sf]
write0_ns = 0.1178297177481955
write0_margin_mv = 416.82567097308885
write0_held_mv = 799.9940032505297
write1_ns = 0.5008921840003069
write1_margin_mv = 421.9087222996719
write1_held_mv = 799.9583075644933
margin_mv = 416.82567097308885
read0_ns = 3.2158740232763137
read_held0_mv = 799.9940032950535
read_q0_mv = 21.036752580377723
read_held1_mv = 799.9582952996775
read_q1_mv = 799.9873370590335
halfselect_qb_mv = 79.72173850618923
halfselect_duty_max = 0.997202679514885
halfselect_held1_mv = 799.9583022084935
snm0_mv = 349.7575074956337
snm1_mv = 177.665369235343
leak_q1_pa = 5.267745658080192
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 9.768499658509292

[nominal.fs]
write0_ns = 0.40857388128607397
write0_margin_mv = 413.379541893004
write0_held_mv = 799.9999722836346
write1_ns = 0.6856366655918578
write1_margin_mv = 396.67124435002665
write1_held_mv = 798.0896570012666
margin_mv = 396.67124435002665
read0_ns = 3.2840547486435554
read_held0_mv = 799.9999722850605
read_q0_mv = 77.94581858303751
read_held1_mv = 798.0896569939371
read_q1_mv = 799.9999911044191
halfselect_qb_mv = 86.83509700176373
halfselect_duty_max = 0.9882629103958607
halfselect_held1_mv = 798.089656998947
snm0_mv = 390.0138440562521
snm1_mv = 144.83085906726316
leak_q1_pa = 0.0772112408731207
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.3309065699182942

[fault_snm1_mv]
tt = 199.23664644276636
ss = 224.91789966343754
ff = 164.97964865197466
sf = 174.11072882131168
fs = 65.55826903932397
