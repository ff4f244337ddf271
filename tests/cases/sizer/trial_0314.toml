# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 314
batch = 19
seed = 1
tier = 2
area_um2 = 5.1611
width_nm = 5110
height_nm = 1010
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 535
l1 = 185
l2 = 250
l3 = 200
l4 = 160
l5 = 200
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 430.1108779012987
misses = 0
mean = 448.719129760864
sigma = 11.264351822047795

[screen.rows."hold_snm1@ss"]
worst = 201.40124055391877
misses = 0
mean = 233.2596634553699
sigma = 11.629820291918419

[screen.rows."read_held0@ss"]
worst = 799.9996931718061
misses = 0
mean = 799.9998445763956
sigma = 5.54400902002343e-05

[screen.rows."read_held1@ss"]
worst = 798.3041100730386
misses = 0
mean = 799.020194810122
sigma = 0.3264315940189249

[screen.rows."write_t0@ss"]
worst = 0.8540181071248867
misses = 0
mean = 0.6343533269300385
sigma = 0.09793180954941566

[screen.rows."write_t1@ss"]
worst = 0.9007033317755742
misses = 0
mean = 0.8127938926814764
sigma = 0.05056680005205264

[screen.rows."halfselect_held1@ss"]
worst = 798.3041101265902
misses = 0
mean = 799.0201946348557
sigma = 0.32643198758081815

[screen.rows."halfselect_duty@ss"]
worst = 0.9921686742454767
misses = 0
mean = 0.9974110586723933
sigma = 0.001617317610749483
edge = 0.9925591058401448

[screen.rows."write_read_16x2@ss"]
worst = 415.79760165724974
misses = 0
mean = 416.7352196890119
sigma = 0.4528952092584953
read0_ns_mean = 6.618144437722825
read0_ns_sigma = 2.5180123413375726
edge = 14.172181461735544

[violations]
hold_snm0 = -3.021253636745407
hold_snm1 = -0.3830267296495143
read_held0 = -7.999941596250958
read_held1 = -7.947537496525594
write_t0 = -0.9828194819308319
write_t1 = -0.9822553563786337
halfselect_held1 = -7.947537496974932
halfselect_duty = -0.4250494548529382
write_read_16x2 = -2.951946451385906

[nominal]

[nominal.tt]
write0_ns = 0.41011129512966527
write0_margin_mv = 418.3127842417328
write0_held_mv = 799.9997197316745
write1_ns = 0.6348641376403492
write1_margin_mv = 426.7318827009644
write1_held_mv = 799.7616046233813
margin_mv = 418.3127842417328
read0_ns = 3.2157989264242133
read_held0_mv = 799.9997197444022
read_q0_mv = 63.58179205408794
read_held1_mv = 799.761604638919
read_q1_mv = 799.9999622291962
halfselect_qb_mv = 102.63189980048777
halfselect_duty_max = 0.9986723307520151
halfselect_held1_mv = 799.7616046726988
snm0_mv = 446.49812427798275
snm1_mv = 228.27570262202553
leak_q1_pa = 0.06999546114697573
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 2.2684583727451226

[nominal.ss]
write0_ns = 0.6073145718276987
write0_margin_mv = 416.7443670709676
write0_held_mv = 799.999834245429
write1_ns = 0.7863886581696562
write1_margin_mv = 426.39369884357745
write1_held_mv = 799.196815576253
margin_mv = 416.7443670709676
read0_ns = 5.506218890549036
read_held0_mv = 799.9998342542826
read_q0_mv = 60.12104791666217
read_held1_mv = 799.196816030927
read_q1_mv = 799.9999753580295
halfselect_qb_mv = 100.10831819099543
halfselect_duty_max = 0.9977802438661456
halfselect_held1_mv = 799.1968154164031
snm0_mv = 448.5672969408129
snm1_mv = 237.2238261452742
leak_q1_pa = 0.01646579941939657
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.497207871766014

[nominal.ff]
write0_ns = 0.2688776698737705
write0_margin_mv = 417.8535654407314
write0_held_mv = 799.9993914029315
write1_ns = 0.5657480559279406
write1_margin_mv = 409.40747454760594
write1_held_mv = 799.8151162726984
margin_mv = 409.40747454760594
read0_ns = 2.086267143086758
read_held0_mv = 799.9993914305152
read_q0_mv = 68.01983653436494
read_held1_mv = 799.8151162380664
read_q1_mv = 799.9999085832412
halfselect_qb_mv = 108.88173517651657
halfselect_duty_max = 0.9987440183758736
halfselect_held1_mv = 799.8151163174466
snm0_mv = 440.9907691881549
snm1_mv = 215.77721688505508
leak_q1_pa = 0.4583358672165659
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 1.442480373341615

[nominal.sf]
write0_ns = 0.22712364600997148
write0_margin_mv = 417.85312718588875
write0_held_mv = 799.9941594342336
write1_ns = 0.5484494745058015
write1_margin_mv = 426.115636466331
write1_held_mv = 799.9638315083777
margin_mv = 417.85312718588875
read0_ns = 1.5688145665035194
read_held0_mv = 799.9941596250958
read_q0_mv = 46.22050224138879
read_held1_mv = 799.9638310188446
read_q1_mv = 799.9985822259725
halfselect_qb_mv = 102.57707964049996
halfselect_duty_max = 0.997445672750473
halfselect_held1_mv = 799.9638324371629
snm0_mv = 362.12536367454067
snm1_mv = 208.04309361270805
leak_q1_pa = 0.5656415182546357
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 1.048924784254451

[nominal.fs]
write0_ns = 0.8590259034584005
write0_margin_mv = 410.2481448442661
write0_held_mv = 799.9999859568985
write1_ns = 0.8872321810683133
write1_margin_mv = 395.1946451385906
write1_held_mv = 794.7537499252987
margin_mv = 395.1946451385906
read0_ns = 8.771646576695275
read_held0_mv = 799.9999859573477
read_q0_mv = 61.30760214651971
read_held1_mv = 794.7537496525593
read_q1_mv = 799.9999983808574
halfselect_qb_mv = 155.9696110210698
halfselect_duty_max = 0.9544049454852939
halfselect_held1_mv = 794.7537496974932
snm0_mv = 376.57670154528984
snm1_mv = 98.30267296495143
leak_q1_pa = 0.017830827219488275
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07641812004682709

[fault_snm1_mv]
tt = 130.05434954276978
ss = 105.17713763515454
ff = 104.19010626044951
sf = 198.47758447398732
fs = 4.652036366388909e-07
