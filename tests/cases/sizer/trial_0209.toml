# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 209
batch = 13
seed = 1
tier = 2
area_um2 = 5.967750000000001
width_nm = 5475
height_nm = 1090
deck = 0
place = 1

[point]
left_type = "nfet_01v8"
w_left = 590
l1 = 185
l2 = 310
l3 = 215
l4 = 160
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.7821513207531
misses = 0
mean = 458.8505853083436
sigma = 9.888795046794773

[screen.rows."hold_snm1@ss"]
worst = 196.080220935559
misses = 0
mean = 224.98232041399174
sigma = 10.551916854472003

[screen.rows."read_held0@ss"]
worst = 799.9996797321254
misses = 0
mean = 799.9998330282656
sigma = 5.740878865034217e-05

[screen.rows."read_held1@ss"]
worst = 798.5837808820139
misses = 0
mean = 799.1654786724545
sigma = 0.26546659061291017

[screen.rows."write_t0@ss"]
worst = 0.8490165305413999
misses = 0
mean = 0.6755738339890424
sigma = 0.08120976086524151

[screen.rows."write_t1@ss"]
worst = 0.8978730786898836
misses = 0
mean = 0.8182128548916682
sigma = 0.04687092134771119

[screen.rows."halfselect_held1@ss"]
worst = 798.5837809916637
misses = 0
mean = 799.1654787351256
sigma = 0.2654665880796544

[screen.rows."halfselect_duty@ss"]
worst = 0.9924849690869451
misses = 0
mean = 0.9969726302272951
sigma = 0.0014745486208507428
edge = 0.9925489843647428

[screen.rows."write_read_16x2@ss"]
worst = 417.86009134410085
misses = 0
mean = 418.7802652266264
sigma = 0.4257301870473593
read0_ns_mean = 6.347710812484654
read0_ns_sigma = 2.2317718335609773
edge = 13.043026313167587

[violations]
hold_snm0 = -3.05819639801667
hold_snm1 = -0.345193250336736
read_held0 = -7.9999404746778415
read_held1 = -7.947346866467943
write_t0 = -0.9820018087931977
write_t1 = -0.9821049298278689
halfselect_held1 = -7.947346867238591
halfselect_duty = -0.38229533186554865
write_read_16x2 = -2.9602019543744755

[nominal]

[nominal.tt]
write0_ns = 0.46634433920703344
write0_margin_mv = 420.54902792093657
write0_held_mv = 799.9996997231528
write1_ns = 0.641135375425435
write1_margin_mv = 427.3199340201598
write1_held_mv = 799.7858508224209
margin_mv = 420.54902792093657
read0_ns = 3.4946856264840562
read_held0_mv = 799.9996997337532
read_q0_mv = 55.656655564907574
read_held1_mv = 799.7858507235907
read_q1_mv = 799.9999682682958
halfselect_qb_mv = 102.90943452635183
halfselect_duty_max = 0.9985971469432116
halfselect_held1_mv = 799.7858507525804
snm0_mv = 454.8335059714103
snm1_mv = 223.36831768380168
leak_q1_pa = 0.06583167171114734
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.133725506733013

[nominal.ss]
write0_ns = 0.6540624584216204
write0_margin_mv = 418.78456633440743
write0_held_mv = 799.9998219527271
write1_ns = 0.7955899831195268
write1_margin_mv = 426.8744499911219
write1_held_mv = 799.3081671297093
margin_mv = 418.78456633440743
read0_ns = 5.399513455334912
read_held0_mv = 799.9998219597263
read_q0_mv = 54.06661882829645
read_held1_mv = 799.3081671014957
read_q1_mv = 799.9999475117678
halfselect_qb_mv = 99.510299816439
halfselect_duty_max = 0.9970873780548573
halfselect_held1_mv = 799.3081671478396
snm0_mv = 458.2400808695006
snm1_mv = 228.25445970799132
leak_q1_pa = 0.041092346539373104
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.232179560963578

[nominal.ff]
write0_ns = 0.33449475224853664
write0_margin_mv = 420.4476137533333
write0_held_mv = 799.9993440917666
write1_ns = 0.5759051461137972
write1_margin_mv = 410.438336899015
write1_held_mv = 799.81337370779
margin_mv = 410.438336899015
read0_ns = 2.426661602166206
read_held0_mv = 799.999344112555
read_q0_mv = 57.20470273433834
read_held1_mv = 799.8133736953488
read_q1_mv = 799.9999772018853
halfselect_qb_mv = 110.07154870357402
halfselect_duty_max = 0.9986959462985396
halfselect_held1_mv = 799.8133737188969
snm0_mv = 446.1991467820738
snm1_mv = 212.23851950742733
leak_q1_pa = 0.11504816196938883
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.3620787902817994

[nominal.sf]
write0_ns = 0.2710676976995874
write0_margin_mv = 420.43834762867795
write0_held_mv = 799.9940472943255
write1_ns = 0.5595051024259874
write1_margin_mv = 426.6442594969632
write1_held_mv = 799.9672491691713
margin_mv = 420.43834762867795
read0_ns = 1.7965883358781554
read_held0_mv = 799.9940474677842
read_q0_mv = 44.742174014941995
read_held1_mv = 799.9672488503289
read_q1_mv = 799.9990932643318
halfselect_qb_mv = 102.97076777158985
halfselect_duty_max = 0.9975453866645694
halfselect_held1_mv = 799.9672498217961
snm0_mv = 365.819639801667
snm1_mv = 209.35584314828543
leak_q1_pa = 0.4708069871461884
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.8730637718065994

[nominal.fs]
write0_ns = 0.8999095603401237
write0_margin_mv = 413.03755668800375
write0_held_mv = 799.999984510354
write1_ns = 0.8947535086065557
write1_margin_mv = 396.02019543744757
write1_held_mv = 794.7346870184418
margin_mv = 396.02019543744757
read0_ns = 8.466812502872827
read_held0_mv = 799.9999845106819
read_q0_mv = 56.65994608628973
read_held1_mv = 794.7346866467943
read_q1_mv = 799.9999983384497
halfselect_qb_mv = 161.50599657338674
halfselect_duty_max = 0.9501295331865549
halfselect_held1_mv = 794.7346867238591
snm0_mv = 397.42413201116875
snm1_mv = 94.5193250336736
leak_q1_pa = 0.019557272468162523
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.08381688753415237

[fault_snm1_mv]
tt = 127.04020862918699
ss = 154.48032148179288
ff = 104.54656725936306
sf = 198.46579558168938
fs = 5.448978401244014e-07
