# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 287
batch = 17
seed = 1
tier = 2
area_um2 = 6.047700000000001
width_nm = 5305
height_nm = 1140
deck = 3
place = 2

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 290
l3 = 285
l4 = 190
l5 = 195
w3 = 770
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 452.92535148935116
misses = 0
mean = 472.56282019786227
sigma = 10.500221602876584

[screen.rows."hold_snm1@ss"]
worst = 191.1253799596946
misses = 0
mean = 219.68183073926855
sigma = 11.038564354836165

[screen.rows."read_held0@ss"]
worst = 799.9997683191255
misses = 0
mean = 799.9998787585256
sigma = 4.133769529406637e-05

[screen.rows."read_held1@ss"]
worst = 798.5850337430089
misses = 0
mean = 799.1658443954469
sigma = 0.2648345282007196

[screen.rows."write_t0@ss"]
worst = 0.8921741887215742
misses = 0
mean = 0.6789245524727252
sigma = 0.0986648723090444

[screen.rows."write_t1@ss"]
worst = 0.885865103500521
misses = 0
mean = 0.8042458608520852
sigma = 0.045729929448935634

[screen.rows."halfselect_held1@ss"]
worst = 798.585033828772
misses = 0
mean = 799.1658444425047
sigma = 0.2648345267924122

[screen.rows."halfselect_duty@ss"]
worst = 0.9912075027823448
misses = 0
mean = 0.9957329297903925
sigma = 0.0017787697740430791
edge = 0.9903966204682633

[screen.rows."write_read_16x2@ss"]
worst = 416.56886956807455
misses = 0
mean = 417.50486598593307
sigma = 0.444950903741594
read0_ns_mean = 7.073424356535723
read0_ns_sigma = 2.4478905111509848
edge = 14.417095889988676

[violations]
hold_snm0 = -3.2550174399943494
hold_snm1 = -0.26454367583966926
read_held0 = -7.9999671770390535
read_held1 = -7.944606231479314
write_t0 = -0.9825958572552426
write_t1 = -0.9822891943221274
halfselect_held1 = -7.944606239598426
halfselect_duty = -0.19504958479106382
write_read_16x2 = -2.9604530732558256

[nominal]

[nominal.tt]
write0_ns = 0.44689459886798133
write0_margin_mv = 419.14293684473023
write0_held_mv = 799.9998163258616
write1_ns = 0.6470642349969324
write1_margin_mv = 426.94377862687674
write1_held_mv = 799.7539021172653
margin_mv = 419.14293684473023
read0_ns = 3.5635605356045517
read_held0_mv = 799.9998163333685
read_q0_mv = 60.789030479928236
read_held1_mv = 799.7539019302617
read_q1_mv = 799.9999214036491
halfselect_qb_mv = 92.48023046256355
halfselect_duty_max = 0.9977886974811554
halfselect_held1_mv = 799.7539019933896
snm0_mv = 482.4903571337943
snm1_mv = 208.02110926528738
leak_q1_pa = 0.063703512112861
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.0647479416912713

[nominal.ss]
write0_ns = 0.6508702651195595
write0_margin_mv = 417.5114976093082
write0_held_mv = 799.9998709810995
write1_ns = 0.7788562009483542
write1_margin_mv = 426.50224023641647
write1_held_mv = 799.3081681040302
margin_mv = 417.5114976093082
read0_ns = 6.014378767614602
read_held0_mv = 799.9998709873474
read_q0_mv = 58.08056268469633
read_held1_mv = 799.3081682036765
read_q1_mv = 799.999960330776
halfselect_qb_mv = 91.04104204753206
halfselect_duty_max = 0.9966536527499557
halfselect_held1_mv = 799.308168233874
snm0_mv = 471.9542833437353
snm1_mv = 223.0695229383109
leak_q1_pa = 0.015287373623863202
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.3192501875006766

[nominal.ff]
write0_ns = 0.31484220087654613
write0_margin_mv = 418.8144372324863
write0_held_mv = 799.9997214028795
write1_ns = 0.5902457043809193
write1_margin_mv = 410.3876110941558
write1_held_mv = 799.761761858237
margin_mv = 410.3876110941558
read0_ns = 2.3246241908216376
read_held0_mv = 799.9997214137741
read_q0_mv = 63.71269023191173
read_held1_mv = 799.7617617413672
read_q1_mv = 799.999768482713
halfselect_qb_mv = 96.75109474873759
halfselect_duty_max = 0.9967203941196203
halfselect_held1_mv = 799.7617619281626
snm0_mv = 491.93823159757744
snm1_mv = 186.71473497159437
leak_q1_pa = 0.415540127920865
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 1.3077859475041707

[nominal.sf]
write0_ns = 0.2579451551864125
write0_margin_mv = 418.8319110517139
write0_held_mv = 799.9967175939693
write1_ns = 0.5692884437582109
write1_margin_mv = 426.0979451288229
write1_held_mv = 799.9566894166392
margin_mv = 418.8319110517139
read0_ns = 1.7512096066986658
read_held0_mv = 799.9967177039053
read_q0_mv = 48.056454120712196
read_held1_mv = 799.9566885987259
read_q1_mv = 799.9973371026389
halfselect_qb_mv = 92.17090502370519
halfselect_duty_max = 0.9955839980393648
halfselect_held1_mv = 799.9566912030004
snm0_mv = 385.50174399943495
snm1_mv = 180.80936729013607
leak_q1_pa = 0.5235023718252576
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9707868937519718

[nominal.fs]
write0_ns = 0.8702071372378715
write0_margin_mv = 411.09958369269066
write0_held_mv = 799.9999892084617
write1_ns = 0.8855402838936328
write1_margin_mv = 396.04530732558254
write1_held_mv = 794.4606223118486
margin_mv = 396.04530732558254
read0_ns = 9.453995439402533
read_held0_mv = 799.9999892088125
read_q0_mv = 61.59798147577502
read_held1_mv = 794.4606231479314
read_q1_mv = 799.9999963058397
halfselect_qb_mv = 183.6349325337333
halfselect_duty_max = 0.9314049584791064
halfselect_held1_mv = 794.4606239598426
snm0_mv = 434.4170662619934
snm1_mv = 86.45436758396693
leak_q1_pa = 0.018139262314192318
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07773970075920258

[fault_snm1_mv]
tt = 144.18901454720407
ss = 148.24792367529707
ff = 133.94255927542505
sf = 176.56056769971912
fs = 7.909978218157742e-07
