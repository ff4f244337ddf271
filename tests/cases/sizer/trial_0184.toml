# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 184
batch = 11
seed = 1
tier = 2
area_um2 = 5.9777000000000005
width_nm = 5290
height_nm = 1130
deck = 1
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 185
l2 = 260
l3 = 200
l4 = 285
l5 = 195
w3 = 900
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.9430684109489
misses = 0
mean = 459.73074710684403
sigma = 8.760880540706006

[screen.rows."hold_snm1@ss"]
worst = 223.69608297902576
misses = 0
mean = 240.20316808429874
sigma = 8.549279192970413

[screen.rows."read_held0@ss"]
worst = 799.9996926999128
misses = 0
mean = 799.9998078912794
sigma = 5.203334220884969e-05

[screen.rows."read_held1@ss"]
worst = 799.2404249277095
misses = 0
mean = 799.5462784695462
sigma = 0.11930434396658482

[screen.rows."write_t0@ss"]
worst = 0.4741775418163954
misses = 0
mean = 0.4060169556271232
sigma = 0.029517447236959128

[screen.rows."write_t1@ss"]
worst = 0.7554699091355985
misses = 0
mean = 0.7051698599182613
sigma = 0.02333592211282673

[screen.rows."halfselect_held1@ss"]
worst = 799.2404249515012
misses = 0
mean = 799.5462784958528
sigma = 0.11930434392924691

[screen.rows."halfselect_duty@ss"]
worst = 0.9965612096711993
misses = 0
mean = 0.9979511876202499
sigma = 0.0006179832525029455
edge = 0.9960972378627411

[screen.rows."write_read_16x2@ss"]
worst = 153.94504368475424
misses = 0
mean = 392.2128621342432
sigma = 72.09906971786502
read0_ns_mean = 8.152993038645699
read0_ns_sigma = 9.750093290655984
edge = 37.40327291061365

[violations]
hold_snm0 = -3.297280730249205
hold_snm1 = -0.2575926877512403
read_held0 = -7.999972280534767
read_held1 = -7.953658591637952
write_t0 = -0.9901119642773979
write_t1 = -0.9849441570781832
halfselect_held1 = -7.9536585954585135
halfselect_duty = -0.15228426730632738
write_read_16x2 = -2.9513201048053204

[nominal]

[nominal.tt]
write0_ns = 0.26936729015382355
write0_margin_mv = 417.05578250607783
write0_held_mv = 799.9998295424302
write1_ns = 0.621608330346703
write1_margin_mv = 426.62543973180436
write1_held_mv = 799.8056422848289
margin_mv = 417.05578250607783
read0_ns = 1.852772195543011
read_held0_mv = 799.9998295526632
read_q0_mv = 74.73539425664544
read_held1_mv = 799.8056422220857
read_q1_mv = 799.9999123099273
halfselect_qb_mv = 79.76377952755911
halfselect_duty_max = 0.9985940242186189
halfselect_held1_mv = 799.8056422697816
snm0_mv = 471.46017511006863
snm1_mv = 219.6804046384367
leak_q1_pa = 0.2395776719371634
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 7.7648253566659635

[nominal.ss]
write0_ns = 0.40014104353479496
write0_margin_mv = 416.4242539896468
write0_held_mv = 799.9998224546091
write1_ns = 0.712045146945286
write1_margin_mv = 426.38520890293927
write1_held_mv = 799.5557201231215
margin_mv = 416.4242539896468
read0_ns = 3.8179007351123744
read_held0_mv = 799.9998224664996
read_q0_mv = 70.3276272533332
read_held1_mv = 799.5557200150974
read_q1_mv = 799.9999569878937
halfselect_qb_mv = 79.8624701670645
halfselect_duty_max = 0.99808978009969
halfselect_held1_mv = 799.5557200389383
snm0_mv = 461.11576754540005
snm1_mv = 239.75862056000813
leak_q1_pa = 0.04571796310288981
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.933713433612633

[nominal.ff]
write0_ns = 0.19234593138976308
write0_margin_mv = 415.6097951654419
write0_held_mv = 799.9998163344666
write1_ns = 0.564494645372065
write1_margin_mv = 409.53362343420787
write1_held_mv = 799.7615855575506
margin_mv = 409.53362343420787
read0_ns = 1.2875421482829523
read_held0_mv = 799.999816344923
read_q0_mv = 80.54954161085209
read_held1_mv = 799.7615854435933
read_q1_mv = 799.9997996138859
halfselect_qb_mv = 80.9871314927469
halfselect_duty_max = 0.9969865391030908
halfselect_held1_mv = 799.7615855458309
snm0_mv = 475.04845293585794
snm1_mv = 188.47154699434094
leak_q1_pa = 1.3100770468454925
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 4.123045846015259

[nominal.sf]
write0_ns = 0.15757197563859826
write0_margin_mv = 415.3440239280438
write0_held_mv = 799.9972280033668
write1_ns = 0.5487811819104849
write1_margin_mv = 425.7010142737788
write1_held_mv = 799.9573422980468
margin_mv = 415.3440239280438
read0_ns = 1.3331332854198479
read_held0_mv = 799.9972280534766
read_q0_mv = 35.61807593207394
read_held1_mv = 799.9573400752571
read_q1_mv = 799.9969505245118
halfselect_qb_mv = 79.4115047289124
halfselect_duty_max = 0.998274470679462
halfselect_held1_mv = 799.9573419006334
snm0_mv = 389.7280730249205
snm1_mv = 193.7055721843986
leak_q1_pa = 2.2338300913887776
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.142411175723257

[nominal.fs]
write0_ns = 0.4944017861301031
write0_margin_mv = 412.86756479543544
write0_held_mv = 799.9999885529539
write1_ns = 0.7527921460908402
write1_margin_mv = 395.132010480532
write1_held_mv = 795.3658591639403
margin_mv = 395.132010480532
read0_ns = 3.799491188650393
read_held0_mv = 799.9999885533451
read_q0_mv = 72.9564165361133
read_held1_mv = 795.3658591637952
read_q1_mv = 799.999996761855
halfselect_qb_mv = 183.4954268292684
halfselect_duty_max = 0.9271284267306328
halfselect_held1_mv = 795.3658595458513
snm0_mv = 404.9065442793594
snm1_mv = 85.75926877512403
leak_q1_pa = 0.03883221869060982
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.16642442400767246

[fault_snm1_mv]
tt = 183.24095014045326
ss = 214.1336819164311
ff = 145.1343827323368
sf = 191.52060995073006
fs = 30.851250401312374
