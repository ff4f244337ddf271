# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 195
batch = 12
seed = 1
tier = 2
area_um2 = 5.9777000000000005
width_nm = 5290
height_nm = 1130
deck = 0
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
hold_snm0 = -3.2972806935615746
hold_snm1 = -0.2576266240393187
read_held0 = -7.999972280537005
read_held1 = -7.953658591605039
write_t0 = -0.9901118704093712
write_t1 = -0.9849443572063453
halfselect_held1 = -7.953658595333869
halfselect_duty = -0.1563623146563764
write_read_16x2 = -2.9513201048049598

[nominal]

[nominal.tt]
write0_ns = 0.26944348911077576
write0_margin_mv = 417.05578249935803
write0_held_mv = 799.9998295423128
write1_ns = 0.6216083302418554
write1_margin_mv = 426.6254395167386
write1_held_mv = 799.8056422841064
margin_mv = 417.05578249935803
read0_ns = 1.8527721996100297
read_held0_mv = 799.9998295526058
read_q0_mv = 74.73539425667913
read_held1_mv = 799.8056422212935
read_q1_mv = 799.999912309988
halfselect_qb_mv = 79.76515610373885
halfselect_duty_max = 0.9984282217919827
halfselect_held1_mv = 799.8056422691711
snm0_mv = 471.46017926240046
snm1_mv = 219.68044009997055
leak_q1_pa = 0.2395778887775979
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 7.764341281386376

[nominal.ss]
write0_ns = 0.4001408477476911
write0_margin_mv = 416.42425403375273
write0_held_mv = 799.9998224546581
write1_ns = 0.712045736710877
write1_margin_mv = 426.3852088478836
write1_held_mv = 799.5557201238029
margin_mv = 416.42425403375273
read0_ns = 3.817896426927021
read_held0_mv = 799.99982246616
read_q0_mv = 70.32762725302007
read_held1_mv = 799.5557200150974
read_q1_mv = 799.9999569880599
halfselect_qb_mv = 79.8624701670645
halfselect_duty_max = 0.99808978009969
halfselect_held1_mv = 799.5557200389383
snm0_mv = 461.12092674792086
snm1_mv = 239.7528462563636
leak_q1_pa = 0.04571776984763076
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.93368412398257

[nominal.ff]
write0_ns = 0.19234632286088704
write0_margin_mv = 415.60979462429634
write0_held_mv = 799.9998163345084
write1_ns = 0.5644947310871942
write1_margin_mv = 409.5336125862018
write1_held_mv = 799.7615855576132
margin_mv = 409.5336125862018
read0_ns = 1.287553443788795
read_held0_mv = 799.999816344887
read_q0_mv = 80.54954161082165
read_held1_mv = 799.7615854436541
read_q1_mv = 799.9997996139156
halfselect_qb_mv = 80.9871314927469
halfselect_duty_max = 0.9969624131917953
halfselect_held1_mv = 799.7615855458212
snm0_mv = 475.04764543403013
snm1_mv = 188.4715461231909
leak_q1_pa = 1.310078998409403
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 4.123073090919638

[nominal.sf]
write0_ns = 0.15760769978672506
write0_margin_mv = 415.3440294194048
write0_held_mv = 799.9972280042518
write1_ns = 0.5487823347694416
write1_margin_mv = 425.6983787923645
write1_held_mv = 799.957342298707
margin_mv = 415.3440294194048
read0_ns = 1.3331341085332298
read_held0_mv = 799.9972280537005
read_q0_mv = 35.61807593179664
read_held1_mv = 799.9573400756037
read_q1_mv = 799.9969505236297
halfselect_qb_mv = 79.4180212260858
halfselect_duty_max = 0.9982513953000307
halfselect_held1_mv = 799.9573419004881
snm0_mv = 389.72806935615745
snm1_mv = 193.673012440208
leak_q1_pa = 2.2338261882609567
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.1424247590754355

[nominal.fs]
write0_ns = 0.4944064795314418
write0_margin_mv = 412.86756481568017
write0_held_mv = 799.999988552976
write1_ns = 0.7527821396827363
write1_margin_mv = 395.132010480496
write1_held_mv = 795.3658591605969
margin_mv = 395.132010480496
read0_ns = 3.7995627828182847
read_held0_mv = 799.9999885533451
read_q0_mv = 72.956416536117
read_held1_mv = 795.3658591605039
read_q1_mv = 799.9999967618783
halfselect_qb_mv = 182.91166936790938
halfselect_duty_max = 0.9275362314656377
halfselect_held1_mv = 795.3658595333869
snm0_mv = 404.91128431149247
snm1_mv = 85.76266240393187
leak_q1_pa = 0.03883243553104432
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.16642535332733613

[fault_snm1_mv]
tt = 183.2409501476928
ss = 214.1336545869611
ff = 145.1343827323368
sf = 191.4811881065992
fs = 30.85125414913108
