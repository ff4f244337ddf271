# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 116
batch = 7
seed = 1
tier = 1
area_um2 = 6.412999999999999
width_nm = 5300
height_nm = 1210
deck = 0
place = 3
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 605
l1 = 305
l2 = 260
l3 = 215
l4 = 325
l5 = 180
w3 = 900
w5 = 740

[violations]
hold_snm0 = -3.403009344881752
hold_snm1 = -0.16869880268319234
read_held0 = -7.999972200767139
read_held1 = -7.948981829099916
write_t0 = -0.9839191849242854
write_t1 = -0.9836610710260851
halfselect_held1 = 7.9999998529960985
halfselect_duty = 0.03340501622855707
write_read_16x2 = -2.9734821812043566

[nominal]

[nominal.tt]
write0_ns = 0.4067546171335259
write0_margin_mv = 417.84348741662666
write0_held_mv = 799.9998079995186
write1_ns = 0.6472563372155946
write1_margin_mv = 425.06396310303217
write1_held_mv = 799.8588567076281
margin_mv = 417.84348741662666
read0_ns = 3.6808237445631846
read_held0_mv = 799.9998080068609
read_q0_mv = 60.19386327260921
read_held1_mv = 799.8588566928192
read_q1_mv = 799.9999561267447
halfselect_qb_mv = 78.19932849364797
halfselect_duty_max = 0.9987629326060414
halfselect_held1_mv = 799.8588567158216
snm0_mv = 477.096428557891
snm1_mv = 215.25846950484782
leak_q1_pa = 0.09629319910886558
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 3.1208641385320326

[nominal.ss]
write0_ns = 0.5743262032794245
write0_margin_mv = 416.22126524806606
write0_held_mv = 799.9997893887212
write1_ns = 0.7406604677569817
write1_margin_mv = 424.3163315270324
write1_held_mv = 799.7341004976911
margin_mv = 416.22126524806606
read0_ns = 5.174650204350343
read_held0_mv = 799.9997893964292
read_q0_mv = 55.760481646564614
read_held1_mv = 799.734100547212
read_q1_mv = 799.9999412308738
halfselect_qb_mv = 77.82989130434788
halfselect_duty_max = 0.9991386728361249
halfselect_held1_mv = 799.734100580302
snm0_mv = 473.14141862132357
snm1_mv = 233.4071570732415
leak_q1_pa = 0.04947214513051357
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 7.502959747434885

[nominal.ff]
write0_ns = 0.29062956413774366
write0_margin_mv = 417.7478768766626
write0_held_mv = 799.9998027732794
write1_ns = 0.5961273993482621
write1_margin_mv = 410.8330701849624
write1_held_mv = 799.7492362281398
margin_mv = 410.8330701849624
read0_ns = 2.678759341247897
read_held0_mv = 799.9998027801531
read_q0_mv = 64.49418530738255
read_held1_mv = 799.7492362004385
read_q1_mv = 799.9999633342214
halfselect_qb_mv = 79.72575270736648
halfselect_duty_max = 0.9966582367196679
halfselect_held1_mv = 799.7492362192982
snm0_mv = 468.67818885029124
snm1_mv = 182.86284340396963
leak_q1_pa = 0.19390413753817004
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.6102537784926703

[nominal.sf]
write0_ns = 0.22825080247248408
write0_margin_mv = 418.0960796123017
write0_held_mv = 799.9972199530127
write1_ns = 0.5792754678344352
write1_margin_mv = 423.9692331505428
write1_held_mv = 799.9708387835999
margin_mv = 418.0960796123017
read0_ns = 2.1889408223599105
read_held0_mv = 799.9972200767139
read_q0_mv = 58.30782576362188
read_held1_mv = 799.9708381660936
read_q1_mv = 799.9992600132867
halfselect_qb_mv = 78.05547026265872
halfselect_duty_max = 0.9992510434240103
halfselect_held1_mv = 799.9708386138926
snm0_mv = 400.3009344881752
snm1_mv = 213.1914894506345
leak_q1_pa = 0.4226762169434739
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.7838140833607439

[nominal.fs]
write0_ns = 0.8040407537857241
write0_margin_mv = 410.7764889601193
write0_held_mv = 799.9999852996458
write1_ns = 0.8169464486957452
write1_margin_mv = 397.34821812043566
write1_held_mv = 794.8981829141982
margin_mv = 397.34821812043566
read0_ns = 7.578477441075549
read_held0_mv = 799.9999852998249
read_q0_mv = 46.90725726542631
read_held1_mv = 794.8981829099915
read_q1_mv = 799.9999965635433
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.9085594983771443
halfselect_held1_mv = -799.9999852996099
snm0_mv = 420.1495133582014
snm1_mv = 76.86988026831924
leak_q1_pa = 0.0418332903040497
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.17928554169841832

[fault_snm1_mv]
tt = 157.51737917761827
ss = 194.44807461829248
ff = 113.83499249519475
sf = 207.0308064577849
fs = 5.482070147396612
