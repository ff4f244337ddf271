# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 124
batch = 7
seed = 1
tier = 2
area_um2 = 6.3837
width_nm = 5190
height_nm = 1230
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 345
l2 = 270
l3 = 215
l4 = 335
l5 = 180
w3 = 640
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.7661900882545
misses = 0
mean = 468.62945475427523
sigma = 8.695508052310414

[screen.rows."hold_snm1@ss"]
worst = 213.66781370198674
misses = 0
mean = 236.95545583547755
sigma = 8.291659354698382

[screen.rows."read_held0@ss"]
worst = 799.9995954857774
misses = 0
mean = 799.9997477583433
sigma = 7.173965159727136e-05

[screen.rows."read_held1@ss"]
worst = 799.6424666830111
misses = 0
mean = 799.7611491509699
sigma = 0.05440129796698915

[screen.rows."write_t0@ss"]
worst = 0.7162029648600843
misses = 0
mean = 0.5742955795369736
sigma = 0.06581811586110875

[screen.rows."write_t1@ss"]
worst = 0.7666599535227334
misses = 0
mean = 0.7374736213558091
sigma = 0.020287986017897764

[screen.rows."halfselect_held1@ss"]
worst = 799.6424667411167
misses = 0
mean = 799.7611491904097
sigma = 0.0544012972124404

[screen.rows."halfselect_duty@ss"]
worst = 0.9992373688146472
misses = 0
mean = 0.999736437574029
sigma = 0.00023276406365600868
edge = 0.9990381453830609

[screen.rows."write_read_16x2@ss"]
worst = 372.4098776315313
misses = 0
mean = 414.3613058302737
sigma = 8.942450567689997
read0_ns_mean = 7.179455834026849
read0_ns_sigma = 4.797503855123585
edge = 21.571967399397604

[violations]
hold_snm0 = -3.3535886224471945
hold_snm1 = -0.2455684362010281
read_held0 = -7.999967567685227
read_held1 = -7.958127952793901
write_t0 = -0.9847944088949862
write_t1 = -0.9840599883879861
halfselect_held1 = -7.958127954968741
halfselect_duty = -0.16081499582529024
write_read_16x2 = -2.9818516166308404

[nominal]

[nominal.tt]
write0_ns = 0.3999937957999542
write0_margin_mv = 417.81120012856843
write0_held_mv = 799.9997676106709
write1_ns = 0.643880285162794
write1_margin_mv = 422.95715843744676
write1_held_mv = 799.8832341561184
margin_mv = 417.81120012856843
read0_ns = 3.835818980975162
read_held0_mv = 799.9997676189055
read_q0_mv = 58.10473840605546
read_held1_mv = 799.8832341116673
read_q1_mv = 799.9999498059273
halfselect_qb_mv = 77.9848299340043
halfselect_duty_max = 0.9993498045951128
halfselect_held1_mv = 799.8832341366266
snm0_mv = 474.1209651469168
snm1_mv = 221.09732685498378
leak_q1_pa = 0.08545594787356947
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.769628650943131

[nominal.ss]
write0_ns = 0.5653941594100136
write0_margin_mv = 416.2052611426147
write0_held_mv = 799.9997367166073
write1_ns = 0.7335434225605866
write1_margin_mv = 422.01671204988077
write1_held_mv = 799.7892087746094
margin_mv = 416.2052611426147
read0_ns = 5.064651502247472
read_held0_mv = 799.9997367257292
read_q0_mv = 53.21694347419981
read_held1_mv = 799.789208692654
read_q1_mv = 799.9999284172106
halfselect_qb_mv = 77.52032835400232
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7892087296616
snm0_mv = 468.6022627560488
snm1_mv = 238.5457824611685
leak_q1_pa = 0.04403919086740369
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.679106167427796

[nominal.ff]
write0_ns = 0.2791447110692893
write0_margin_mv = 417.79691201718487
write0_held_mv = 799.999768519206
write1_ns = 0.5940123038494249
write1_margin_mv = 410.69953622591316
write1_held_mv = 799.7741452897433
margin_mv = 410.69953622591316
read0_ns = 2.814011661174291
read_held0_mv = 799.9997685268711
read_q0_mv = 62.7658854513039
read_held1_mv = 799.7741452522749
read_q1_mv = 799.9999609308489
halfselect_qb_mv = 79.35697480456113
halfselect_duty_max = 0.9972662860527635
halfselect_held1_mv = 799.7741452718071
snm0_mv = 466.542376667543
snm1_mv = 188.32183153213614
leak_q1_pa = 0.17262064451392503
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.5432706998560344

[nominal.sf]
write0_ns = 0.22376454853681693
write0_margin_mv = 418.45407573120804
write0_held_mv = 799.996756638293
write1_ns = 0.5780005734425799
write1_margin_mv = 421.7268927686796
write1_held_mv = 799.9750407949791
margin_mv = 418.45407573120804
read0_ns = 2.306464025040711
read_held0_mv = 799.9967567685227
read_q0_mv = 55.44081908068835
read_held1_mv = 799.9750400574966
read_q1_mv = 799.9992081739179
halfselect_qb_mv = 77.94234812028846
halfselect_duty_max = 0.9992776634171605
halfselect_held1_mv = 799.9750405188348
snm0_mv = 395.35886224471943
snm1_mv = 215.2043835538334
leak_q1_pa = 0.3199053723322922
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5932320433105679

[nominal.fs]
write0_ns = 0.760279555250694
write0_margin_mv = 410.7980292987284
write0_held_mv = 799.9999816642511
write1_ns = 0.7970005806006952
write1_margin_mv = 398.18516166308405
write1_held_mv = 795.8127952968949
margin_mv = 398.18516166308405
read0_ns = 7.544988162011322
read_held0_mv = 799.9999816644784
read_q0_mv = 45.18721959807854
read_held1_mv = 795.8127952793901
read_q1_mv = 799.9999958874159
halfselect_qb_mv = 166.87615313653149
halfselect_duty_max = 0.9279814995825291
halfselect_held1_mv = 795.8127954968741
snm0_mv = 416.3230523153594
snm1_mv = 84.55684362010281
leak_q1_pa = 0.042021290960758684
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.18009125885173688

[fault_snm1_mv]
tt = 155.48112710085368
ss = 194.28891129480675
ff = 110.3616366060362
sf = 207.80185381417922
fs = 5.961775104564414
