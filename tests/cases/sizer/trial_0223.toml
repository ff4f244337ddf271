# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 223
batch = 13
seed = 1
tier = 2
area_um2 = 6.107400000000001
width_nm = 5655
height_nm = 1080
deck = 3
place = 3

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 315
l3 = 205
l4 = 255
l5 = 200
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 433.46087824827646
misses = 0
mean = 451.3145470026749
sigma = 8.915977820505264

[screen.rows."hold_snm1@ss"]
worst = 219.16112228654495
misses = 0
mean = 244.32987235096363
sigma = 9.346145388686038

[screen.rows."read_held0@ss"]
worst = 799.999711204427
misses = 0
mean = 799.9998300833523
sigma = 4.984612373034661e-05

[screen.rows."read_held1@ss"]
worst = 799.2830908174126
misses = 0
mean = 799.5354071733593
sigma = 0.11889572543481178

[screen.rows."write_t0@ss"]
worst = 0.8152105328944526
misses = 0
mean = 0.6608413432748578
sigma = 0.07145472988658404

[screen.rows."write_t1@ss"]
worst = 0.789602968893675
misses = 0
mean = 0.7428812738808196
sigma = 0.023443173457776547

[screen.rows."halfselect_held1@ss"]
worst = 799.2830908456544
misses = 0
mean = 799.5354071897298
sigma = 0.11889572502613449

[screen.rows."halfselect_duty@ss"]
worst = 0.9980079680681229
misses = 0
mean = 0.9993500165874138
sigma = 0.0004619243592172505
edge = 0.9979642435097621

[screen.rows."write_read_16x2@ss"]
worst = 287.8063630849864
misses = 0
mean = 413.9480059944821
sigma = 26.870962670032377
read0_ns_mean = 8.033006116869892
read0_ns_sigma = 5.677848204461054
edge = 25.066550730253056

[violations]
hold_snm0 = -3.249391391009049
hold_snm1 = -0.49195838635324124
read_held0 = -7.999974406920759
read_held1 = -7.967881104177683
write_t0 = -0.9825232201469482
write_t1 = -0.983804287149733
halfselect_held1 = -7.967881104199777
halfselect_duty = -0.5557486665844913
write_read_16x2 = -2.9663873380373023

[nominal]

[nominal.tt]
write0_ns = 0.46563086277904553
write0_margin_mv = 421.25109939478045
write0_held_mv = 799.9998212072172
write1_ns = 0.6397982946631089
write1_margin_mv = 426.91267235094244
write1_held_mv = 799.8143430411241
margin_mv = 421.25109939478045
read0_ns = 3.4821581832855912
read_held0_mv = 799.9998212127821
read_q0_mv = 52.55259237876454
read_held1_mv = 799.8143431349368
read_q1_mv = 799.9999861628577
halfselect_qb_mv = 81.70318915306031
halfselect_duty_max = 0.999270498752594
halfselect_held1_mv = 799.8143431430163
snm0_mv = 450.87965416516795
snm1_mv = 233.6939846338183
leak_q1_pa = 0.03529164807614116
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.1438671951870907

[nominal.ss]
write0_ns = 0.6438113329023167
write0_margin_mv = 419.44076267414863
write0_held_mv = 799.9998207927302
write1_ns = 0.7365630828350191
write1_margin_mv = 426.3113332848727
write1_held_mv = 799.5974620006031
margin_mv = 419.44076267414863
read0_ns = 5.6017108163455305
read_held0_mv = 799.9998207990086
read_q0_mv = 51.133423817900756
read_held1_mv = 799.597461791641
read_q1_mv = 799.9999769602293
halfselect_qb_mv = 81.38782931954103
halfselect_duty_max = 0.999259258620441
halfselect_held1_mv = 799.5974618045615
snm0_mv = 451.08769938894625
snm1_mv = 246.78054650284437
leak_q1_pa = 0.022533841112504227
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 3.4184443823089197

[nominal.ff]
write0_ns = 0.3478623288637337
write0_margin_mv = 421.31463182859477
write0_held_mv = 799.9998075676862
write1_ns = 0.5932665243538082
write1_margin_mv = 410.79404543436027
write1_held_mv = 799.7843889827943
margin_mv = 410.79404543436027
read0_ns = 2.441324035920502
read_held0_mv = 799.999807573204
read_q0_mv = 53.82537664790188
read_held1_mv = 799.7843889752274
read_q1_mv = 799.9999904046015
halfselect_qb_mv = 83.13079184311152
halfselect_duty_max = 0.9984321463853121
halfselect_held1_mv = 799.7843889810217
snm0_mv = 442.4783633910903
snm1_mv = 206.8657230898034
leak_q1_pa = 0.05921847213985476
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18637108111428063

[nominal.sf]
write0_ns = 0.2813867533716792
write0_margin_mv = 421.36741448306293
write0_held_mv = 799.9974406230685
write1_ns = 0.5748148388856293
write1_margin_mv = 426.24532756400345
write1_held_mv = 799.9604386897357
margin_mv = 421.36741448306293
read0_ns = 2.161788791380289
read_held0_mv = 799.9974406920759
read_q0_mv = 41.8906476133879
read_held1_mv = 799.9604384391774
read_q1_mv = 799.9996509390571
halfselect_qb_mv = 81.50936298277885
halfselect_duty_max = 0.9993409281596541
halfselect_held1_mv = 799.9604386770588
snm0_mv = 384.93913910090487
snm1_mv = 223.8400853044728
leak_q1_pa = 0.21473599808030652
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.3982061132164846

[nominal.fs]
write0_ns = 0.8738389926525958
write0_margin_mv = 414.2674167679822
write0_held_mv = 799.9999872310453
write1_ns = 0.8097856425133472
write1_margin_mv = 396.63873380373025
write1_held_mv = 796.7881104252375
margin_mv = 396.63873380373025
read0_ns = 7.953794595033102
read_held0_mv = 799.9999872313056
read_q0_mv = 53.238509941472515
read_held1_mv = 796.7881104177683
read_q1_mv = 799.9999991251169
halfselect_qb_mv = 106.88720292504578
halfselect_duty_max = 0.9674748666584492
halfselect_held1_mv = 796.7881104199777
snm0_mv = 387.8277753522654
snm1_mv = 109.19583863532412
leak_q1_pa = 0.014237526088645147
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06101797297548464

[fault_snm1_mv]
tt = 166.71668420744152
ss = 200.1932486222267
ff = 125.13973995702769
sf = 215.50764304994706
fs = 27.09555824896978
