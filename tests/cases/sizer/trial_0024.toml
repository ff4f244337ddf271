# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 24
batch = 1
seed = 1
tier = 1
area_um2 = 6.979500000000001
width_nm = 6345
height_nm = 1100
deck = 1
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 805
l1 = 280
l2 = 225
l3 = 245
l4 = 270
l5 = 260
w3 = 1145
w5 = 1140

[violations]
hold_snm0 = -2.565662901726097
hold_snm1 = -1.4594548137783776
read_held0 = -7.999908789770257
read_held1 = -7.984955563550415
write_t0 = 0.96
write_t1 = -0.9825731231472986
halfselect_held1 = -7.984955563570667
halfselect_duty = -0.8724913251996036
write_read_16x2 = 4.332380808949846

[nominal]

[nominal.tt]
write0_ns = 0.5226535286944216
write0_margin_mv = 419.38079384642214
write0_held_mv = 799.9993718543059
write1_ns = 0.6629873466161911
write1_margin_mv = 428.4976095293531
write1_held_mv = 799.8771594762331
margin_mv = 419.38079384642214
read0_ns = 5.917088043517353
read_held0_mv = 799.9993718815471
read_q0_mv = 50.766499300559246
read_held1_mv = 799.8771594680264
read_q1_mv = 799.9999642744983
halfselect_qb_mv = 80.44275333857036
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8771594905368
snm0_mv = 421.92177015741413
snm1_mv = 259.10590586116615
leak_q1_pa = 0.05472618885837832
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 1.7736891300222783

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -333.23808089498465
write0_held_mv = 799.9993448008989
write1_ns = 0.6175016052287958
write1_margin_mv = 427.8667365094999
write1_held_mv = 799.7252263577891
margin_mv = -333.23808089498465
read0_ns = 42.125000000000014
read_held0_mv = 799.999344440099
read_q0_mv = 44.48092361042616
read_held1_mv = 799.7252262766905
read_q1_mv = 799.9999457091333
halfselect_qb_mv = 80.05191391490067
halfselect_duty_max = 0.9998708004131913
halfselect_held1_mv = 799.7252263158882
snm0_mv = 408.55254100107607
snm1_mv = 250.06148930596072
leak_q1_pa = 0.03299357315134088
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 5.003897064868864

[nominal.ff]
write0_ns = 0.37096301472878324
write0_margin_mv = 419.8150514610786
write0_held_mv = 799.9993510544953
write1_ns = 0.6059041598830248
write1_margin_mv = 411.92532987519417
write1_held_mv = 799.8545585392575
margin_mv = 411.92532987519417
read0_ns = 2.6789407226419115
read_held0_mv = 799.9993510843559
read_q0_mv = 57.931067034600716
read_held1_mv = 799.8545585194232
read_q1_mv = 799.9999731561969
halfselect_qb_mv = 81.35961941736574
halfselect_duty_max = 0.9998701689764857
halfselect_held1_mv = 799.8545585352321
snm0_mv = 432.4333195537273
snm1_mv = 263.58321823253624
leak_q1_pa = 0.09267239753363299
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.2916565438737767

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -127.9641396999206
write0_held_mv = 799.9908822800388
write1_ns = 0.4654057816715351
write1_margin_mv = 428.0212301336667
write1_held_mv = 799.9694024852005
margin_mv = -127.9641396999206
read0_ns = 42.125000000000014
read_held0_mv = 799.9908789770257
read_q0_mv = 54.23959299664655
read_held1_mv = 799.969402173539
read_q1_mv = 799.9994629203586
halfselect_qb_mv = 80.63842132681846
halfselect_duty_max = 0.9991491325199604
halfselect_held1_mv = 799.9694025763238
snm0_mv = 316.5662901726097
snm1_mv = 211.3391615823701
leak_q1_pa = 0.20678207410251837
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.38345829590353847

[nominal.fs]
write0_ns = 1.0926205389737191
write0_margin_mv = 413.0489812034878
write0_held_mv = 799.9999559348038
write1_ns = 0.8713438426350706
write1_margin_mv = 397.32880404718827
write1_held_mv = 798.4955563883588
margin_mv = 397.32880404718827
read0_ns = 7.739775461689632
read_held0_mv = 799.9999559356809
read_q0_mv = 39.58271415897419
read_held1_mv = 798.4955563550415
read_q1_mv = 799.99999706445
halfselect_qb_mv = 82.75989897343986
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.4955563570667
snm0_mv = 435.4550896146205
snm1_mv = 205.94548137783775
leak_q1_pa = 0.018616835503748597
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07978673972358316

[fault_snm1_mv]
tt = 217.38635339047897
ss = 225.07148313947891
ff = 197.0600191985436
sf = 207.21476206373677
fs = 105.4704882146099
