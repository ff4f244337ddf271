# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 311
batch = 19
seed = 1
tier = 2
area_um2 = 5.918400000000001
width_nm = 5480
height_nm = 1080
deck = 0
place = 3

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 320
l3 = 200
l4 = 255
l5 = 200
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 424.313939620641
misses = 0
mean = 441.9847430483134
sigma = 8.868348099066914

[screen.rows."hold_snm1@ss"]
worst = 229.66118844307326
misses = 0
mean = 255.0097991464454
sigma = 9.28122536440794

[screen.rows."read_held0@ss"]
worst = 799.9996585851101
misses = 0
mean = 799.9997929036027
sigma = 5.841874482959518e-05

[screen.rows."read_held1@ss"]
worst = 799.4276118842793
misses = 0
mean = 799.6199602317367
sigma = 0.0912506056467133

[screen.rows."write_t0@ss"]
worst = 0.7327026438302031
misses = 0
mean = 0.6155221065725289
sigma = 0.05389225340037977

[screen.rows."write_t1@ss"]
worst = 0.7499307436715696
misses = 0
mean = 0.7156593075905148
sigma = 0.022150785163779222

[screen.rows."halfselect_held1@ss"]
worst = 799.4276119012353
misses = 0
mean = 799.6199602418609
sigma = 0.09125060520812156

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 311.41349554642517
misses = 0
mean = 414.8286513989177
sigma = 22.030887365207
read0_ns_mean = 7.362417842160316
read0_ns_sigma = 5.354134709943238
edge = 23.424821971990028

[violations]
hold_snm0 = -3.0680045268095357
hold_snm1 = -0.5643576060869424
read_held0 = -7.999970589202969
read_held1 = -7.971784795284061
write_t0 = -0.9839536089108649
write_t1 = -0.9848253770995822
halfselect_held1 = -7.971784795294522
halfselect_duty = -0.6314798416048284
write_read_16x2 = -2.976460818755614

[nominal]

[nominal.tt]
write0_ns = 0.43130869461256793
write0_margin_mv = 421.0383288275913
write0_held_mv = 799.9997889552074
write1_ns = 0.6260753020519445
write1_margin_mv = 424.2482036068066
write1_held_mv = 799.84065731211
margin_mv = 421.0383288275913
read0_ns = 3.4002407092244056
read_held0_mv = 799.9997889616773
read_q0_mv = 50.99023097076294
read_held1_mv = 799.8406572909893
read_q1_mv = 799.9999905144289
halfselect_qb_mv = 81.56113906301557
halfselect_duty_max = 0.9997581904754043
halfselect_held1_mv = 799.8406572961215
snm0_mv = 440.30059060430193
snm1_mv = 241.18133136833166
leak_q1_pa = 0.022035758634464386
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.7141792932842325

[nominal.ss]
write0_ns = 0.6042399964037877
write0_margin_mv = 419.3268850550549
write0_held_mv = 799.9997822345124
write1_ns = 0.7083610478251359
write1_margin_mv = 423.3575223777539
write1_held_mv = 799.6671905293996
margin_mv = 419.3268850550549
read0_ns = 5.065490677941725
read_held0_mv = 799.9997822426741
read_q0_mv = 49.76971053002382
read_held1_mv = 799.6671903381704
read_q1_mv = 799.9999832975806
halfselect_qb_mv = 80.9039272800322
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6671903472596
snm0_mv = 442.0969341636477
snm1_mv = 257.3311667552039
leak_q1_pa = 0.015145220147450011
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.2969662089944913

[nominal.ff]
write0_ns = 0.3242871380831698
write0_margin_mv = 421.13257501578084
write0_held_mv = 799.999778859546
write1_ns = 0.5844725984802182
write1_margin_mv = 410.6453014315087
write1_held_mv = 799.7992770315682
margin_mv = 410.6453014315087
read0_ns = 2.406850527895031
read_held0_mv = 799.9997788652956
read_q0_mv = 51.88314288961779
read_held1_mv = 799.7992770249288
read_q1_mv = 799.9999939233431
halfselect_qb_mv = 83.14550227754795
halfselect_duty_max = 0.9988887766376138
halfselect_held1_mv = 799.7992770286243
snm0_mv = 430.77782078924895
snm1_mv = 212.1981192255154
leak_q1_pa = 0.034602962856178365
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.10890224573603602

[nominal.sf]
write0_ns = 0.25947802475313964
write0_margin_mv = 421.4529496614678
write0_held_mv = 799.9970588629565
write1_ns = 0.5647717718103991
write1_margin_mv = 423.37579827457625
write1_held_mv = 799.9653268497049
margin_mv = 421.4529496614678
read0_ns = 1.9840071427075543
read_held0_mv = 799.9970589202969
read_q0_mv = 35.710489410146764
read_held1_mv = 799.9653266092279
read_q1_mv = 799.9997222059591
halfselect_qb_mv = 81.56813780989775
halfselect_duty_max = 0.9995573544874787
halfselect_held1_mv = 799.9653268008922
snm0_mv = 380.3003174797919
snm1_mv = 228.4562736483935
leak_q1_pa = 0.11133585373079846
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.20646104040366875

[nominal.fs]
write0_ns = 0.8023195544567514
write0_margin_mv = 414.32167404130047
write0_held_mv = 799.9999844625714
write1_ns = 0.7587311450208887
write1_margin_mv = 397.6460818755614
write1_held_mv = 797.1784795460991
margin_mv = 397.6460818755614
read0_ns = 7.495612414984606
read_held0_mv = 799.9999844629427
read_q0_mv = 51.88188636513919
read_held1_mv = 797.1784795284061
read_q1_mv = 799.9999993020662
halfselect_qb_mv = 100.21552121771225
halfselect_duty_max = 0.9750479841604829
halfselect_held1_mv = 797.1784795294523
snm0_mv = 366.8004526809536
snm1_mv = 116.43576060869424
leak_q1_pa = 0.012539882326967344
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05374235637417988

[fault_snm1_mv]
tt = 157.43837444922352
ss = 194.58819357511882
ff = 113.88222136546936
sf = 216.52612407625625
fs = 19.967529164569264
