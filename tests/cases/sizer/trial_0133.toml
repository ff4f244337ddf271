# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 133
batch = 8
seed = 1
tier = 1
area_um2 = 6.3837
width_nm = 5190
height_nm = 1230
deck = 1
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 345
l2 = 325
l3 = 215
l4 = 250
l5 = 260
w3 = 640
w5 = 740

[violations]
hold_snm0 = -2.683924671328484
hold_snm1 = -1.137511714458002
read_held0 = -7.999920605742349
read_held1 = -7.9816677606106134
write_t0 = 0.96
write_t1 = -0.9835250126665085
halfselect_held1 = -7.981667760632497
halfselect_duty = -0.8496716776341195
write_read_16x2 = 3.5075866748588145

[nominal]

[nominal.tt]
write0_ns = 0.4285324383541944
write0_margin_mv = 419.68790339284106
write0_held_mv = 799.9995058354334
write1_ns = 0.6485620674692854
write1_margin_mv = 422.95708621572095
write1_held_mv = 799.8391017882159
margin_mv = 419.68790339284106
read0_ns = 4.935504300676229
read_held0_mv = 799.9995058587353
read_q0_mv = 57.42236709180823
read_held1_mv = 799.8391017976286
read_q1_mv = 799.9999497182132
halfselect_qb_mv = 81.76864604301309
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8391018258803
snm0_mv = 435.2085398992839
snm1_mv = 263.9095120792643
leak_q1_pa = 0.08510618425272565
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 2.7581571198673216

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -250.7586674858815
write0_held_mv = 799.9995835389873
write1_ns = 0.6271402681974081
write1_margin_mv = 422.016794359521
write1_held_mv = 799.5566256264044
margin_mv = -250.7586674858815
read0_ns = 42.125000000000014
read_held0_mv = 799.9995834151623
read_q0_mv = 52.20163446435996
read_held1_mv = 799.5566259013989
read_q1_mv = 799.9999277373769
halfselect_qb_mv = 81.53681995792012
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5566259429532
snm0_mv = 429.7563625882928
snm1_mv = 255.4327885312062
leak_q1_pa = 0.044222438211338755
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.706787687450671

[nominal.ff]
write0_ns = 0.31506658048755654
write0_margin_mv = 419.76059349151586
write0_held_mv = 799.999381569106
write1_ns = 0.595249263390869
write1_margin_mv = 410.6975836908433
write1_held_mv = 799.847629261125
margin_mv = 410.6975836908433
read0_ns = 2.797636680185448
read_held0_mv = 799.999381597322
read_q0_mv = 62.61090350708959
read_held1_mv = 799.8476292340841
read_q1_mv = 799.9999610425332
halfselect_qb_mv = 83.03792040259424
halfselect_duty_max = 0.9998459480702877
halfselect_held1_mv = 799.847629255343
snm0_mv = 436.0184212143586
snm1_mv = 265.448892227709
leak_q1_pa = 0.16815151701599085
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.5292027788772572

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -19.14884057967914
write0_held_mv = 799.9920616759267
write1_ns = 0.45457070336652805
write1_margin_mv = 421.72702958580186
write1_held_mv = 799.9625660203466
margin_mv = -19.14884057967914
read0_ns = 42.125000000000014
read_held0_mv = 799.9920605742349
read_q0_mv = 54.29406281940808
read_held1_mv = 799.962565520118
read_q1_mv = 799.9992077473165
halfselect_qb_mv = 81.87670018110292
halfselect_duty_max = 0.999253936111927
halfselect_held1_mv = 799.9625660269862
snm0_mv = 328.3924671328484
snm1_mv = 217.81131961845873
leak_q1_pa = 0.31998579133607485
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5933811721907337

[nominal.fs]
write0_ns = 0.7861243928711943
write0_margin_mv = 412.5191302970448
write0_held_mv = 799.9999683397696
write1_ns = 0.8237493666745763
write1_margin_mv = 398.1838419581254
write1_held_mv = 798.1667760689637
margin_mv = 398.1838419581254
read0_ns = 7.211730358199546
read_held0_mv = 799.9999683404784
read_q0_mv = 46.91610417614956
read_held1_mv = 798.1667760610613
read_q1_mv = 799.9999962116243
halfselect_qb_mv = 86.11436265709163
halfselect_duty_max = 0.996867167763412
halfselect_held1_mv = 798.1667760632497
snm0_mv = 413.14651000385805
snm1_mv = 173.7511714458002
leak_q1_pa = 0.027038484298747
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.1158796568208346

[fault_snm1_mv]
tt = 219.06329285604676
ss = 230.92234893644795
ff = 194.3854967681599
sf = 214.47864511154592
fs = 88.4196968254174
