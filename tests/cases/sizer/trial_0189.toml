# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 189
batch = 11
seed = 1
tier = 2
area_um2 = 5.3607000000000005
width_nm = 5010
height_nm = 1070
deck = 2
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 530
l1 = 185
l2 = 260
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 448.8508386413996
misses = 0
mean = 464.3828410587191
sigma = 8.518409421231036

[screen.rows."hold_snm1@ss"]
worst = 219.16787131379252
misses = 0
mean = 235.92165387932414
sigma = 8.803908337723358

[screen.rows."read_held0@ss"]
worst = 799.9997738691541
misses = 0
mean = 799.9998553759044
sigma = 3.875546764347549e-05

[screen.rows."read_held1@ss"]
worst = 799.0398397574852
misses = 0
mean = 799.4335204503162
sigma = 0.1529203576459555

[screen.rows."write_t0@ss"]
worst = 0.42673129004944244
misses = 0
mean = 0.3769050104767906
sigma = 0.02581767309770015

[screen.rows."write_t1@ss"]
worst = 0.7444913609270429
misses = 0
mean = 0.6952962745518908
sigma = 0.021611234266605005

[screen.rows."halfselect_held1@ss"]
worst = 799.0398397969325
misses = 0
mean = 799.4335204962211
sigma = 0.15292035747434798

[screen.rows."halfselect_duty@ss"]
worst = 0.9975728150457144
misses = 0
mean = 0.9985766772491237
sigma = 0.0005819025529691179
edge = 0.9968309695902163

[screen.rows."write_read_16x2@ss"]
worst = 415.7952124457398
misses = 0
mean = 416.11718773584323
sigma = 0.16410826087154343
read0_ns_mean = 3.4166957126551356
read0_ns_sigma = 1.6452004255979427
edge = 8.352296989448963

[violations]
hold_snm0 = -3.3784958704894574
hold_snm1 = -0.23277380496674993
read_held0 = -7.999978228853728
read_held1 = -7.947896730984816
write_t0 = -0.9909891580501419
write_t1 = -0.9851729222374971
halfselect_held1 = -7.947896670735697
halfselect_duty = -0.11723445443808989
write_read_16x2 = -2.9524618412438217

[nominal]

[nominal.tt]
write0_ns = 0.2511340927498864
write0_margin_mv = 416.6547220135576
write0_held_mv = 799.9998647516899
write1_ns = 0.6139833248608113
write1_margin_mv = 424.79918820474717
write1_held_mv = 799.7588609059887
margin_mv = 416.6547220135576
read0_ns = 1.734158158945192
read_held0_mv = 799.9998647594794
read_q0_mv = 73.12367218903637
read_held1_mv = 799.758860748458
read_q1_mv = 799.999842628566
halfselect_qb_mv = 81.85891944694926
halfselect_duty_max = 0.998161013238132
halfselect_held1_mv = 799.7588608356551
snm0_mv = 476.5309422369616
snm1_mv = 213.13269006207838
leak_q1_pa = 0.2573720316728645
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 8.34190070563099

[nominal.ss]
write0_ns = 0.3740973186460117
write0_margin_mv = 416.1381238525472
write0_held_mv = 799.9998660535914
write1_ns = 0.6936555916113889
write1_margin_mv = 424.42363928804116
write1_held_mv = 799.4459659952853
margin_mv = 416.1381238525472
read0_ns = 2.7695286829079464
read_held0_mv = 799.9998660620478
read_q0_mv = 68.0057340944238
read_held1_mv = 799.4459662846348
read_q1_mv = 799.9999245864105
halfselect_qb_mv = 81.94861792242538
halfselect_duty_max = 0.9988968558609486
halfselect_held1_mv = 799.4459663286779
snm0_mv = 465.5507429872033
snm1_mv = 235.5218944131848
leak_q1_pa = 0.05084301035740424
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 7.712894736842105

[nominal.ff]
write0_ns = 0.17123964823762172
write0_margin_mv = 415.1312120316462
write0_held_mv = 799.9998481254361
write1_ns = 0.5574490181454905
write1_margin_mv = 408.8898465726565
write1_held_mv = 799.7286533042206
margin_mv = 408.8898465726565
read0_ns = 1.2271333421355592
read_held0_mv = 799.9998481341299
read_q0_mv = 79.45225939394085
read_held1_mv = 799.7286530540111
read_q1_mv = 799.9996510703361
halfselect_qb_mv = 83.38117255651908
halfselect_duty_max = 0.9964405773207545
halfselect_held1_mv = 799.7286532473979
snm0_mv = 482.89809835080723
snm1_mv = 181.54237853859783
leak_q1_pa = 1.352003578536376
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 4.254996110117788

[nominal.sf]
write0_ns = 0.1384470496795469
write0_margin_mv = 415.03291055051073
write0_held_mv = 799.9978228566392
write1_ns = 0.5387323089201317
write1_margin_mv = 423.79764668890573
write1_held_mv = 799.9463646338772
margin_mv = 415.03291055051073
read0_ns = 1.0152826227383684
read_held0_mv = 799.9978228853728
read_q0_mv = 30.409276965939263
read_held1_mv = 799.946360095636
read_q1_mv = 799.9933586815652
halfselect_qb_mv = 81.31262492446434
halfselect_duty_max = 0.9971368284896016
halfselect_held1_mv = 799.946364170258
snm0_mv = 397.84958704894575
snm1_mv = 180.73574691483182
leak_q1_pa = 2.256619153692685
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.184692212484891

[nominal.fs]
write0_ns = 0.4505420974929084
write0_margin_mv = 412.46825435252055
write0_held_mv = 799.999990904025
write1_ns = 0.7413538881251469
write1_margin_mv = 395.2461841243822
write1_held_mv = 794.7896731483894
margin_mv = 395.2461841243822
read0_ns = 3.4746737424425618
read_held0_mv = 799.9999909043762
read_q0_mv = 71.83131043286541
read_held1_mv = 794.7896730984816
read_q1_mv = 799.9999945477828
halfselect_qb_mv = 220.58740774907767
halfselect_duty_max = 0.923623445443809
halfselect_held1_mv = 794.7896670735697
snm0_mv = 401.21902826582095
snm1_mv = 83.277380496675
leak_q1_pa = 0.04256295836613244
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1824126907421519

[fault_snm1_mv]
tt = 178.23402733239024
ss = 208.40128687042906
ff = 142.06106241547002
sf = 178.79543891778667
fs = 31.142885386379845
