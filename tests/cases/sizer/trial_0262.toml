# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 262
batch = 16
seed = 1
tier = 2
area_um2 = 5.50955
width_nm = 5455
height_nm = 1010
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 250
l3 = 200
l4 = 215
l5 = 195
w3 = 555
w5 = 990

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 432.5823645636651
misses = 0
mean = 450.48381743470645
sigma = 9.047401432987092

[screen.rows."hold_snm1@ss"]
worst = 215.87813868844117
misses = 0
mean = 242.3961041434665
sigma = 9.620966955348132

[screen.rows."read_held0@ss"]
worst = 799.9996976738101
misses = 0
mean = 799.9998247468855
sigma = 5.264058030445133e-05

[screen.rows."read_held1@ss"]
worst = 799.2263141692005
misses = 0
mean = 799.5048609686747
sigma = 0.13030290522122767

[screen.rows."write_t0@ss"]
worst = 0.8472681654533023
misses = 0
mean = 0.6575046140919795
sigma = 0.0868138294214922

[screen.rows."write_t1@ss"]
worst = 0.7753944140241913
misses = 0
mean = 0.7337957768661916
sigma = 0.02347604250440566

[screen.rows."halfselect_held1@ss"]
worst = 799.2263142001071
misses = 0
mean = 799.5048609878629
sigma = 0.13030290473525863

[screen.rows."halfselect_duty@ss"]
worst = 0.9996610162779689
misses = 0
mean = 0.9999858756782487
sigma = 6.919476250714032e-05
edge = 0.9997782913907273

[screen.rows."write_read_16x2@ss"]
worst = 406.59401718370543
misses = 0
mean = 416.68806744839276
sigma = 2.184164690830817
read0_ns_mean = 7.061193465084082
read0_ns_sigma = 4.284603452439549
edge = 19.915003822402728

[violations]
hold_snm0 = -3.1778067298929744
hold_snm1 = -0.4255517731408574
read_held0 = -7.999966135704368
read_held1 = -7.962718832034247
write_t0 = -0.9817848885780274
write_t1 = -0.9840670500103232
halfselect_held1 = -7.962718832073166
halfselect_duty = -0.49245194247364954
write_read_16x2 = -2.96752229626146

[nominal]

[nominal.tt]
write0_ns = 0.4457400252740804
write0_margin_mv = 418.8260390137509
write0_held_mv = 799.9997802923037
write1_ns = 0.6288662413994359
write1_margin_mv = 425.3976192085353
write1_held_mv = 799.8277092571271
margin_mv = 418.8260390137509
read0_ns = 3.4356956904421594
read_held0_mv = 799.9997802984478
read_q0_mv = 49.5198134020459
read_held1_mv = 799.8277092140123
read_q1_mv = 799.999986661644
halfselect_qb_mv = 86.35480908857956
halfselect_duty_max = 0.9996463926509023
halfselect_held1_mv = 799.8277092228153
snm0_mv = 446.69019999994765
snm1_mv = 231.2679552812534
leak_q1_pa = 0.026994899371413084
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8749051246732072

[nominal.ss]
write0_ns = 0.6353934219647641
write0_margin_mv = 417.14654215984115
write0_held_mv = 799.9998148933029
write1_ns = 0.7265645965107836
write1_margin_mv = 424.67087290237595
write1_held_mv = 799.5731260195747
margin_mv = 417.14654215984115
read0_ns = 5.236368461868381
read_held0_mv = 799.9998148990948
read_q0_mv = 47.212906263030995
read_held1_mv = 799.5731257232067
read_q1_mv = 799.9999731753967
halfselect_qb_mv = 84.92754817444225
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5731257380918
snm0_mv = 450.46403184722743
snm1_mv = 244.96189599886247
leak_q1_pa = 0.01784705196128389
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7066890292028414

[nominal.ff]
write0_ns = 0.32258811053071135
write0_margin_mv = 418.83732959612536
write0_held_mv = 799.9997144587899
write1_ns = 0.5817067507866653
write1_margin_mv = 410.2716368237079
write1_held_mv = 799.7899704747131
margin_mv = 410.2716368237079
read0_ns = 2.371616464113629
read_held0_mv = 799.9997144662378
read_q0_mv = 52.29031154880323
read_held1_mv = 799.7899704675064
read_q1_mv = 799.999992117356
halfselect_qb_mv = 89.07798410730395
halfselect_duty_max = 0.998593925498426
halfselect_held1_mv = 799.7899704729431
snm0_mv = 436.09089932482027
snm1_mv = 203.8272598131492
leak_q1_pa = 0.04452362957485523
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.14012379379529666

[nominal.sf]
write0_ns = 0.2512276574931249
write0_margin_mv = 419.0142055365727
write0_held_mv = 799.9966134996671
write1_ns = 0.5597259818589464
write1_margin_mv = 424.7218419880684
write1_held_mv = 799.9667092019237
margin_mv = 419.0142055365727
read0_ns = 1.7632288186579927
read_held0_mv = 799.9966135704368
read_q0_mv = 37.99586512256964
read_held1_mv = 799.9667089501087
read_q1_mv = 799.999632462358
halfselect_qb_mv = 86.35309531135819
halfselect_duty_max = 0.9992690589278936
halfselect_held1_mv = 799.9667092299615
snm0_mv = 381.33244791387574
snm1_mv = 223.24444593384402
leak_q1_pa = 0.14898911097904755
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27628657296417436

[nominal.fs]
write0_ns = 0.9107555710986315
write0_margin_mv = 411.835028870765
write0_held_mv = 799.999985527437
write1_ns = 0.7966474994838393
write1_margin_mv = 396.752229626146
write1_held_mv = 796.2718832904189
margin_mv = 396.752229626146
read0_ns = 8.105586058449234
read_held0_mv = 799.9999855277098
read_q0_mv = 46.37995763268866
read_held1_mv = 796.2718832034246
read_q1_mv = 799.9999990993083
halfselect_qb_mv = 120.16761850371226
halfselect_duty_max = 0.961145194247365
halfselect_held1_mv = 796.2718832073166
snm0_mv = 377.78067298929744
snm1_mv = 102.55517731408574
leak_q1_pa = 0.014756642088831207
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.0632427559801498

[fault_snm1_mv]
tt = 135.38810230558138
ss = 176.14751454015774
ff = 89.3528343280184
sf = 208.85690709183555
fs = 3.8225651559747935e-07
