# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 296
batch = 18
seed = 1
tier = 1
area_um2 = 5.1428
width_nm = 4945
height_nm = 1040
deck = 2
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 275
l3 = 200
l4 = 160
l5 = 280
w3 = 445
w5 = 990

[violations]
hold_snm0 = -2.297298073030284
hold_snm1 = -1.361267565751203
read_held0 = -7.999783455175913
read_held1 = -7.976193310016132
write_t0 = 0.96
write_t1 = -0.9824931010917052
halfselect_held1 = -7.9761933100276785
halfselect_duty = -0.8352682897299524
write_read_16x2 = 4.257125825805873

[nominal]

[nominal.tt]
write0_ns = 0.4147209783624817
write0_margin_mv = 418.41389935430686
write0_held_mv = 799.9990713615763
write1_ns = 0.6330976754276634
write1_margin_mv = 425.4872922934849
write1_held_mv = 799.7870780454543
margin_mv = 418.41389935430686
read0_ns = 3.845187162196183
read_held0_mv = 799.9990714263
read_q0_mv = 62.08435044382727
read_held1_mv = 799.7870780265371
read_q1_mv = 799.9999692505015
halfselect_qb_mv = 102.40674157303378
halfselect_duty_max = 0.9993393225595355
halfselect_held1_mv = 799.7870780530126
snm0_mv = 399.2179135740671
snm1_mv = 282.12278831626725
leak_q1_pa = 0.06336351745586381
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.0537280898033994

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -325.7125825805873
write0_held_mv = 799.999462176746
write1_ns = 0.6396759662366946
write1_margin_mv = 425.01078854532994
write1_held_mv = 799.212920228429
margin_mv = -325.7125825805873
read0_ns = 42.125000000000014
read_held0_mv = 799.9994618273164
read_q0_mv = 58.88230556655277
read_held1_mv = 799.2129201135295
read_q1_mv = 799.999982691158
halfselect_qb_mv = 100.04123941150253
halfselect_duty_max = 0.9983425410464406
halfselect_held1_mv = 799.2129201252556
snm0_mv = 405.4646007357972
snm1_mv = 279.2772134813895
leak_q1_pa = 0.015256154896162612
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.3143997838647232

[nominal.ff]
write0_ns = 0.2749989936898132
write0_margin_mv = 417.9422191620763
write0_held_mv = 799.9979810411445
write1_ns = 0.5647210805039009
write1_margin_mv = 409.3979836060138
write1_held_mv = 799.8557173340473
margin_mv = 409.3979836060138
read0_ns = 2.1375705237887814
read_held0_mv = 799.9979811665463
read_q0_mv = 65.43950091132072
read_held1_mv = 799.8557173017277
read_q1_mv = 799.9999168771395
halfselect_qb_mv = 108.44032836476309
halfselect_duty_max = 0.9996790755540133
halfselect_held1_mv = 799.8557173711695
snm0_mv = 389.094202274389
snm1_mv = 282.7360213901563
leak_q1_pa = 0.41262578164430574
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 1.2986210203693636

[nominal.sf]
write0_ns = 0.23451742633839245
write0_margin_mv = 180.35151139338302
write0_held_mv = 799.9783449710525
write1_ns = 0.4290715965659757
write1_margin_mv = 424.66598606745777
write1_held_mv = 799.9644880807301
margin_mv = 180.35151139338302
read0_ns = 33.02966874075386
read_held0_mv = 799.9783455175913
read_q0_mv = 43.85907164568889
read_held1_mv = 799.9644876111888
read_q1_mv = 799.99866329365
halfselect_qb_mv = 102.52801064966658
halfselect_duty_max = 0.9977922970429063
halfselect_held1_mv = 799.9644889431277
snm0_mv = 289.7298073030284
snm1_mv = 213.81610751491078
leak_q1_pa = 0.5233670657218601
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.9705309076653822

[nominal.fs]
write0_ns = 0.8600760461083645
write0_margin_mv = 410.17194765754215
write0_held_mv = 799.9999582106065
write1_ns = 0.8753449454147386
write1_margin_mv = 395.6483805572929
write1_held_mv = 797.6193310057456
margin_mv = 395.6483805572929
read0_ns = 8.623448596044483
read_held0_mv = 799.999958212421
read_q0_mv = 61.97196162264276
read_held1_mv = 797.6193310016132
read_q1_mv = 799.999998805141
halfselect_qb_mv = 108.14068265682666
halfselect_duty_max = 0.9954268289729953
halfselect_held1_mv = 797.6193310027678
snm0_mv = 360.6438740380956
snm1_mv = 196.1267565751203
leak_q1_pa = 0.012490974104195621
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.053532749691334605

[fault_snm1_mv]
tt = 205.79281854412213
ss = 155.58008211803303
ff = 195.01861070582123
sf = 209.11948963337122
fs = 50.03871951983011
