# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 135
batch = 8
seed = 1
tier = 2
area_um2 = 6.3837
width_nm = 5190
height_nm = 1230
deck = 1
place = 3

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
hold_snm0 = -3.3535886434825097
hold_snm1 = -0.24556818868220248
read_held0 = -7.999967567685602
read_held1 = -7.958127952728035
write_t0 = -0.9847944070440379
write_t1 = -0.9840600382475827
halfselect_held1 = -7.958127954902782
halfselect_duty = -0.16576820699870543
write_read_16x2 = -2.981856634494592

[nominal]

[nominal.tt]
write0_ns = 0.39999379672732793
write0_margin_mv = 417.81122835970046
write0_held_mv = 799.9997676107724
write1_ns = 0.6438797271704999
write1_margin_mv = 422.9571289982201
write1_held_mv = 799.8832341550874
margin_mv = 417.81122835970046
read0_ns = 3.8358002931662156
read_held0_mv = 799.9997676189195
read_q0_mv = 58.10473840607575
read_held1_mv = 799.8832341134789
read_q1_mv = 799.9999498060496
halfselect_qb_mv = 77.98410710558493
halfselect_duty_max = 0.9991672830656171
halfselect_held1_mv = 799.8832341385187
snm0_mv = 474.12096645222664
snm1_mv = 221.09733216557007
leak_q1_pa = 0.08545703207574196
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 2.769527544114857

[nominal.ss]
write0_ns = 0.5653940826694921
write0_margin_mv = 416.205278941577
write0_held_mv = 799.9997367165762
write1_ns = 0.7335391277751881
write1_margin_mv = 422.0166964024308
write1_held_mv = 799.7892087739991
margin_mv = 416.205278941577
read0_ns = 5.06465139409957
read_held0_mv = 799.9997367253791
read_q0_mv = 53.216943474171195
read_held1_mv = 799.7892087044655
read_q1_mv = 799.9999284171164
halfselect_qb_mv = 77.51954739481
halfselect_duty_max = 0.9995433781296015
halfselect_held1_mv = 799.78920874112
snm0_mv = 468.5978151543706
snm1_mv = 238.54578173912546
leak_q1_pa = 0.04403530491636776
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.67840699815838

[nominal.ff]
write0_ns = 0.27914471119301254
write0_margin_mv = 417.79233287061527
write0_held_mv = 799.9997685192563
write1_ns = 0.5940123017087444
write1_margin_mv = 410.6995485144208
write1_held_mv = 799.7741452879133
margin_mv = 410.6995485144208
read0_ns = 2.814316317587995
read_held0_mv = 799.9997685268988
read_q0_mv = 62.76588545130943
read_held1_mv = 799.7741452508398
read_q1_mv = 799.9999609309396
halfselect_qb_mv = 79.35388622993325
halfselect_duty_max = 0.9972477061673999
halfselect_held1_mv = 799.7741452702651
snm0_mv = 466.54237134547685
snm1_mv = 188.32183021064762
leak_q1_pa = 0.1726199478496726
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.5432657267255381

[nominal.sf]
write0_ns = 0.2237647071844968
write0_margin_mv = 418.45407561282724
write0_held_mv = 799.9967566382353
write1_ns = 0.5779934184453737
write1_margin_mv = 421.72689271291273
write1_held_mv = 799.9750407947823
margin_mv = 418.45407561282724
read0_ns = 2.30646728170683
read_held0_mv = 799.9967567685602
read_q0_mv = 55.44081908070281
read_held1_mv = 799.9750400570123
read_q1_mv = 799.9992081741347
halfselect_qb_mv = 77.94677833032326
halfselect_duty_max = 0.9993321606889367
halfselect_held1_mv = 799.9750405185039
snm0_mv = 395.35886434825096
snm1_mv = 215.20438383345154
leak_q1_pa = 0.3199153181948633
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5932504869032231

[nominal.fs]
write0_ns = 0.7602796477981073
write0_margin_mv = 410.7980293009566
write0_held_mv = 799.9999816642293
write1_ns = 0.7969980876208638
write1_margin_mv = 398.1856634494592
write1_held_mv = 795.8127952902926
margin_mv = 398.1856634494592
read0_ns = 7.54504060879529
read_held0_mv = 799.9999816644926
read_q0_mv = 45.187219598070484
read_held1_mv = 795.8127952728036
read_q1_mv = 799.999995887413
halfselect_qb_mv = 166.87615313653149
halfselect_duty_max = 0.9284768206998706
halfselect_held1_mv = 795.8127954902782
snm0_mv = 416.3229586463378
snm1_mv = 84.55681886822025
leak_q1_pa = 0.04201630363076525
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.18007055394886512

[fault_snm1_mv]
tt = 155.48113005658203
ss = 194.28894320379163
ff = 110.36165959928883
sf = 207.82737077915544
fs = 5.9621553681582
