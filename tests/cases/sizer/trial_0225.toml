# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 225
batch = 14
seed = 1
tier = 2
area_um2 = 6.275550000000001
width_nm = 5865
height_nm = 1070
deck = 0
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 680
l1 = 185
l2 = 260
l3 = 215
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
worst = 445.8953807426784
misses = 0
mean = 462.2909115403082
sigma = 8.66608425270447

[screen.rows."hold_snm1@ss"]
worst = 218.35054030355448
misses = 0
mean = 230.75307528460658
sigma = 6.8272422588711486

[screen.rows."read_held0@ss"]
worst = 799.9997083047266
misses = 0
mean = 799.999807844805
sigma = 4.6907734542050066e-05

[screen.rows."read_held1@ss"]
worst = 799.3469353170784
misses = 0
mean = 799.5919816819267
sigma = 0.09690133966963939

[screen.rows."write_t0@ss"]
worst = 0.4505524229239146
misses = 0
mean = 0.4012697507526331
sigma = 0.02209456506803861

[screen.rows."write_t1@ss"]
worst = 0.7456811266168302
misses = 0
mean = 0.7006228368351864
sigma = 0.02043375276094014

[screen.rows."halfselect_held1@ss"]
worst = 799.346935377625
misses = 0
mean = 799.5919817513035
sigma = 0.09690134008443611

[screen.rows."halfselect_duty@ss"]
worst = 0.9975247522816062
misses = 0
mean = 0.9984254543669522
sigma = 0.00040494444614615476
edge = 0.9972106210285138

[screen.rows."write_read_16x2@ss"]
worst = 417.9612476904498
misses = 0
mean = 418.2226278952264
sigma = 0.15236245048404876
read0_ns_mean = 3.5329750916834963
read0_ns_sigma = 2.213165981226114
edge = 10.17247303536184

[violations]
hold_snm0 = -3.2736106761606116
hold_snm1 = -0.46147912625135445
read_held0 = -7.999974261390296
read_held1 = -7.967579153726125
write_t0 = -0.9904084565072806
write_t1 = -0.9850275490633206
halfselect_held1 = -7.967579153973847
halfselect_duty = -0.5005652149617668
write_read_16x2 = -2.9546176025610724

[nominal]

[nominal.tt]
write0_ns = 0.27439420304130024
write0_margin_mv = 418.85860364122243
write0_held_mv = 799.9998198926476
write1_ns = 0.6181069225162048
write1_margin_mv = 427.7030796174107
write1_held_mv = 799.8144147715907
margin_mv = 418.85860364122243
read0_ns = 1.605665960064286
read_held0_mv = 799.9998199025073
read_q0_mv = 69.74587625304873
read_held1_mv = 799.8144146714568
read_q1_mv = 799.9998186399994
halfselect_qb_mv = 81.70438269836728
halfselect_duty_max = 0.9986453941091895
halfselect_held1_mv = 799.8144147741074
snm0_mv = 476.75416351408415
snm1_mv = 218.03470527701305
leak_q1_pa = 0.36074268572328094
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 11.69167627132938

[nominal.ss]
write0_ns = 0.3977486128173755
write0_margin_mv = 418.22498545726336
write0_held_mv = 799.9998202522152
write1_ns = 0.7003632944097262
write1_margin_mv = 427.41201994443543
write1_held_mv = 799.5985590024342
margin_mv = 418.22498545726336
read0_ns = 2.585541782425622
read_held0_mv = 799.9998202627121
read_q0_mv = 63.07652884489795
read_held1_mv = 799.5985586884756
read_q1_mv = 799.9998910860021
halfselect_qb_mv = 81.44077542303276
halfselect_duty_max = 0.998863635584712
halfselect_held1_mv = 799.5985587558336
snm0_mv = 463.6745999102606
snm1_mv = 230.56209048654824
leak_q1_pa = 0.08239155885325644
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 12.498815789473683

[nominal.ff]
write0_ns = 0.1962154112533252
write0_margin_mv = 417.5852496833663
write0_held_mv = 799.9998040577709
write1_ns = 0.5649534738998199
write1_margin_mv = 410.15529888222426
write1_held_mv = 799.7835095117985
margin_mv = 410.15529888222426
read0_ns = 1.1800451769019134
read_held0_mv = 799.9998040689367
read_q0_mv = 76.64146580004046
read_held1_mv = 799.7835092960779
read_q1_mv = 799.9996694344736
halfselect_qb_mv = 83.14080629102074
halfselect_duty_max = 0.9977078232914209
halfselect_held1_mv = 799.7835094729287
snm0_mv = 483.04272062593986
snm1_mv = 195.60444801944908
leak_q1_pa = 1.59920210754394
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 5.0329979601906185

[nominal.sf]
write0_ns = 0.1650926487787192
write0_margin_mv = 417.12277841310174
write0_held_mv = 799.9974261039996
write1_ns = 0.5463733904659733
write1_margin_mv = 427.09742225081436
write1_held_mv = 799.9561720913755
margin_mv = 417.12277841310174
read0_ns = 1.1144747862095983
read_held0_mv = 799.9974261390296
read_q0_mv = 30.048808220856994
read_held1_mv = 799.9561687730676
read_q1_mv = 799.9952562408804
halfselect_qb_mv = 81.51282790775929
halfselect_duty_max = 0.9974489789456129
halfselect_held1_mv = 799.9561718167234
snm0_mv = 387.3610676160612
snm1_mv = 182.8754195324095
leak_q1_pa = 2.4498064167544076
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.542940184440089

[nominal.fs]
write0_ns = 0.4795771746359705
write0_margin_mv = 415.78130528564446
write0_held_mv = 799.9999871123065
write1_ns = 0.7486225468339711
write1_margin_mv = 395.46176025610725
write1_held_mv = 796.7579153979635
margin_mv = 395.46176025610725
read0_ns = 2.913432034060264
read_held0_mv = 799.9999871128621
read_q0_mv = 67.76380291487966
read_held1_mv = 796.7579153726125
read_q1_mv = 799.9999917606737
halfselect_qb_mv = 108.42450388265755
halfselect_duty_max = 0.9619565214961767
halfselect_held1_mv = 796.7579153973846
snm0_mv = 427.0304022062285
snm1_mv = 106.14791262513545
leak_q1_pa = 0.06492072504582502
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.27823169711726115

[fault_snm1_mv]
tt = 161.11513760875306
ss = 192.38405756967092
ff = 120.42286984083506
sf = 178.02971134449473
fs = 23.772308650362945
