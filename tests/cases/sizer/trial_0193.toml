# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 193
batch = 12
seed = 1
tier = 2
area_um2 = 6.265950000000001
width_nm = 5645
height_nm = 1110
deck = 0
place = 1

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.4958607542114
misses = 0
mean = 466.7803514274607
sigma = 9.368909316659357

[screen.rows."hold_snm1@ss"]
worst = 204.61736491303841
misses = 0
mean = 226.6260066829325
sigma = 9.232027059734218

[screen.rows."read_held0@ss"]
worst = 799.9997106492912
misses = 0
mean = 799.9998298218541
sigma = 5.0014114182557655e-05

[screen.rows."read_held1@ss"]
worst = 799.2848715908881
misses = 0
mean = 799.5367148817032
sigma = 0.11856210613569942

[screen.rows."write_t0@ss"]
worst = 0.8419253858320417
misses = 0
mean = 0.6543675451235397
sigma = 0.0850817546356761

[screen.rows."write_t1@ss"]
worst = 0.802788424417983
misses = 0
mean = 0.7481033457766486
sigma = 0.02611927651388285

[screen.rows."halfselect_held1@ss"]
worst = 799.2848716799042
misses = 0
mean = 799.5367149332301
sigma = 0.11856210409787843

[screen.rows."halfselect_duty@ss"]
worst = 0.9962987881153822
misses = 0
mean = 0.9981321433636671
sigma = 0.0007197033029517748
edge = 0.9959730334548117

[screen.rows."write_read_16x2@ss"]
worst = 182.123921459908
misses = 0
mean = 407.4707640970662
sigma = 48.00574031228516
read0_ns_mean = 8.74576570830103
read0_ns_sigma = 6.873203761354268
edge = 29.365376992363835

[violations]
hold_snm0 = -3.272334575605845
hold_snm1 = -0.46078566239414426
read_held0 = -7.999974311402792
read_held1 = -7.967579213419319
write_t0 = -0.9819036995801212
write_t1 = -0.9834290764164692
halfselect_held1 = -7.96757921350382
halfselect_duty = -0.49871843954920725
write_read_16x2 = -2.9689803331811904

[nominal]

[nominal.tt]
write0_ns = 0.4581767057551609
write0_margin_mv = 419.11042899558345
write0_held_mv = 799.9998210810934
write1_ns = 0.6423192341559201
write1_margin_mv = 426.61917498722465
write1_held_mv = 799.8145551140312
margin_mv = 419.11042899558345
read0_ns = 3.5208626690095883
read_held0_mv = 799.9998210868262
read_q0_mv = 52.544748828697784
read_held1_mv = 799.8145550230017
read_q1_mv = 799.9999588956757
halfselect_qb_mv = 81.69204143989312
halfselect_duty_max = 0.9987206496298313
halfselect_held1_mv = 799.8145550498018
snm0_mv = 478.4718455417987
snm1_mv = 219.3235818380606
leak_q1_pa = 0.0352808060544163
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 1.1433952452230867

[nominal.ss]
write0_ns = 0.6322366168941311
write0_margin_mv = 417.4292091102516
write0_held_mv = 799.9998205459304
write1_ns = 0.7411385615014581
write1_margin_mv = 425.9683602009058
write1_held_mv = 799.5986059123312
margin_mv = 417.4292091102516
read0_ns = 5.77254247513828
read_held0_mv = 799.9998205534739
read_q0_mv = 51.59503677748179
read_held1_mv = 799.5986055789572
read_q1_mv = 799.9999379634785
halfselect_qb_mv = 81.43527827648121
halfselect_duty_max = 0.9988627741113305
halfselect_held1_mv = 799.5986056194245
snm0_mv = 465.88411902043254
snm1_mv = 228.5022031969766
leak_q1_pa = 0.0225208306864344
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.4155718161637756

[nominal.ff]
write0_ns = 0.34272812567261113
write0_margin_mv = 419.1146689077564
write0_held_mv = 799.9998075266533
write1_ns = 0.5956220665198089
write1_margin_mv = 410.93585759650244
write1_held_mv = 799.7838100096333
margin_mv = 410.93585759650244
read0_ns = 2.4815386161899795
read_held0_mv = 799.999807532137
read_q0_mv = 53.299528602696796
read_held1_mv = 799.7838099738444
read_q1_mv = 799.9999695910606
halfselect_qb_mv = 83.13518296279729
halfselect_duty_max = 0.997891197912395
halfselect_held1_mv = 799.7838099943781
snm0_mv = 484.0771293770996
snm1_mv = 198.4740257950662
leak_q1_pa = 0.059224977352889674
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.1863925081850024

[nominal.sf]
write0_ns = 0.25970195365095883
write0_margin_mv = 419.10560601788256
write0_held_mv = 799.9974310688724
write1_ns = 0.5755446341618864
write1_margin_mv = 425.86620600664804
write1_held_mv = 799.9598412899189
margin_mv = 419.10560601788256
read0_ns = 2.214928324159146
read_held0_mv = 799.9974311402792
read_q0_mv = 42.70635004712581
read_held1_mv = 799.9598406922108
read_q1_mv = 799.9989281131062
halfselect_qb_mv = 81.51583586117951
halfselect_duty_max = 0.998126182705164
halfselect_held1_mv = 799.9598415693928
snm0_mv = 387.2334575605845
snm1_mv = 192.07746450694583
leak_q1_pa = 0.21472493921814717
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3981876071122106

[nominal.fs]
write0_ns = 0.904815020993933
write0_margin_mv = 412.2085764338733
write0_held_mv = 799.9999874438888
write1_ns = 0.8285461791765414
write1_margin_mv = 396.898033318119
write1_held_mv = 796.7579198205907
margin_mv = 396.898033318119
read0_ns = 8.389316976984276
read_held0_mv = 799.9999874441625
read_q0_mv = 50.00865689975909
read_held1_mv = 796.7579213419319
read_q1_mv = 799.9999974350494
halfselect_qb_mv = 108.25930038867304
halfselect_duty_max = 0.9617718439549208
halfselect_held1_mv = 796.7579213503819
snm0_mv = 436.62460316256625
snm1_mv = 106.07856623941443
leak_q1_pa = 0.014309733953332682
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06132766324429212

[fault_snm1_mv]
tt = 161.88122124971295
ss = 191.47745555782902
ff = 121.69246464354534
sf = 186.82191218264504
fs = 23.676111207770358
