# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 230
batch = 14
seed = 1
tier = 2
area_um2 = 5.731000000000001
width_nm = 5210
height_nm = 1100
deck = 1
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 530
l1 = 185
l2 = 325
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 450.5332520442689
misses = 0
mean = 465.87998684900197
sigma = 7.989892278081172

[screen.rows."hold_snm1@ss"]
worst = 215.0037078500232
misses = 0
mean = 231.78166083579674
sigma = 8.603659599656158

[screen.rows."read_held0@ss"]
worst = 799.9998193427483
misses = 0
mean = 799.9998807606012
sigma = 3.10016983581707e-05

[screen.rows."read_held1@ss"]
worst = 798.9666992868305
misses = 0
mean = 799.3902432572816
sigma = 0.16461444330721262

[screen.rows."write_t0@ss"]
worst = 0.42865059831768626
misses = 0
mean = 0.3914385763449811
sigma = 0.019324986016176358

[screen.rows."write_t1@ss"]
worst = 0.7505322392479741
misses = 0
mean = 0.7024508707497397
sigma = 0.021931104830726824

[screen.rows."halfselect_held1@ss"]
worst = 798.9666993283957
misses = 0
mean = 799.3902433038807
sigma = 0.16461444288661592

[screen.rows."halfselect_duty@ss"]
worst = 0.9952015345916152
misses = 0
mean = 0.9972806997441998
sigma = 0.0009762647335165295
edge = 0.9943519055436502

[screen.rows."write_read_16x2@ss"]
worst = 418.029502411561
misses = 0
mean = 418.36926723595565
sigma = 0.18652961032242021
read0_ns_mean = 2.7483098160586263
read0_ns_sigma = 0.3207147260522738
edge = 3.710453994215448

[violations]
hold_snm0 = -3.40938505106933
hold_snm1 = -0.2663411149721053
read_held0 = -7.999982027994062
read_held1 = -7.949810650372699
write_t0 = -0.9908843484401113
write_t1 = -0.9850970302386037
halfselect_held1 = -7.949810657056386
halfselect_duty = -0.1735764154642816
write_read_16x2 = -2.9520984197580424

[nominal]

[nominal.tt]
write0_ns = 0.2707262632318699
write0_margin_mv = 418.8148598520858
write0_held_mv = 799.9998805925244
write1_ns = 0.6175223040610973
write1_margin_mv = 425.91513455978304
write1_held_mv = 799.7409977978813
margin_mv = 418.8148598520858
read0_ns = 1.7678767615619506
read_held0_mv = 799.9998805997541
read_q0_mv = 73.65465137116325
read_held1_mv = 799.7409977114955
read_q1_mv = 799.99984251574
halfselect_qb_mv = 82.02610468614219
halfselect_duty_max = 0.9979554275050759
halfselect_held1_mv = 799.7409977988004
snm0_mv = 476.1813786921223
snm1_mv = 210.84827578730403
leak_q1_pa = 0.2576391790881649
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 8.3496791966212

[nominal.ss]
write0_ns = 0.38922170548894286
write0_margin_mv = 418.3907201952127
write0_held_mv = 799.9998890806977
write1_ns = 0.7026663485024898
write1_margin_mv = 425.60565727342134
write1_held_mv = 799.4035696085939
margin_mv = 418.3907201952127
read0_ns = 2.691026270328564
read_held0_mv = 799.999889088689
read_q0_mv = 72.4436912417858
read_held1_mv = 799.4035697494169
read_q1_mv = 799.9999244564343
halfselect_qb_mv = 82.56760308854942
halfselect_duty_max = 0.9972451785579324
halfselect_held1_mv = 799.4035697919045
snm0_mv = 466.88007772175115
snm1_mv = 231.34647077659355
leak_q1_pa = 0.05102689104585778
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 7.73888021047439

[nominal.ff]
write0_ns = 0.19294953957718164
write0_margin_mv = 417.24333310636496
write0_held_mv = 799.9998603426727
write1_ns = 0.5620285642162912
write1_margin_mv = 409.30671591280657
write1_held_mv = 799.7270698997525
margin_mv = 409.30671591280657
read0_ns = 1.2765649136278086
read_held0_mv = 799.9998603502717
read_q0_mv = 76.40616065312508
read_held1_mv = 799.727069695657
read_q1_mv = 799.9996510495349
halfselect_qb_mv = 83.38056338737293
halfselect_duty_max = 0.9964045826345682
halfselect_held1_mv = 799.7270698775236
snm0_mv = 481.93065605589885
snm1_mv = 182.66612648535173
leak_q1_pa = 1.3521050598597206
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 4.255337269868784

[nominal.sf]
write0_ns = 0.16617905673900601
write0_margin_mv = 417.1715634544002
write0_held_mv = 799.9982027713656
write1_ns = 0.5454517116087771
write1_margin_mv = 424.97902574390764
write1_held_mv = 799.9429078728101
margin_mv = 417.1715634544002
read0_ns = 1.0517069716931502
read_held0_mv = 799.9982027994063
read_q0_mv = 32.33048358616103
read_held1_mv = 799.9429038059762
read_q1_mv = 799.9933576986222
halfselect_qb_mv = 81.35057480241173
halfselect_duty_max = 0.9969621645286679
halfselect_held1_mv = 799.9429078850629
snm0_mv = 402.78011851249573
snm1_mv = 180.34785747427793
leak_q1_pa = 2.256952437440507
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.18528921960979

[nominal.fs]
write0_ns = 0.4557825779944338
write0_margin_mv = 415.0155216519962
write0_held_mv = 799.9999914110468
write1_ns = 0.745148488069816
write1_margin_mv = 395.20984197580424
write1_held_mv = 794.981065156322
margin_mv = 395.20984197580424
read0_ns = 3.313703947694947
read_held0_mv = 799.9999914114183
read_q0_mv = 79.19561107756611
read_held1_mv = 794.9810650372699
read_q1_mv = 799.9999945832441
halfselect_qb_mv = 188.43562610229293
halfselect_duty_max = 0.9292576415464282
halfselect_held1_mv = 794.9810657056386
snm0_mv = 400.938505106933
snm1_mv = 86.63411149721053
leak_q1_pa = 0.04209913667674314
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.18042555406038346

[fault_snm1_mv]
tt = 175.47562626857558
ss = 202.55766272491243
ff = 143.38208989672881
sf = 178.24176813609012
fs = 34.46782384636795
