# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 76
batch = 4
seed = 1
tier = 2
area_um2 = 6.388050000000001
width_nm = 5755
height_nm = 1110
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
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
worst = 447.4121884041958
misses = 0
mean = 467.2598044163997
sigma = 9.040100239514857

[screen.rows."hold_snm1@ss"]
worst = 205.98639820088772
misses = 0
mean = 227.97253851032076
sigma = 8.78671214118608

[screen.rows."read_held0@ss"]
worst = 799.9997086734954
misses = 0
mean = 799.9998258080152
sigma = 4.990862979553688e-05

[screen.rows."read_held1@ss"]
worst = 799.3622188226493
misses = 0
mean = 799.5822788548417
sigma = 0.1033731778843164

[screen.rows."write_t0@ss"]
worst = 0.8537216098851967
misses = 0
mean = 0.6676432563506082
sigma = 0.08514639262027289

[screen.rows."write_t1@ss"]
worst = 0.7928598764899846
misses = 0
mean = 0.7453898791995393
sigma = 0.023202048535798367

[screen.rows."halfselect_held1@ss"]
worst = 799.3622188806172
misses = 0
mean = 799.5822788914888
sigma = 0.10337317805808975

[screen.rows."halfselect_duty@ss"]
worst = 0.9979129396378994
misses = 0
mean = 0.9994137642594675
sigma = 0.0005121640867928259
edge = 0.997877271999089

[screen.rows."write_read_16x2@ss"]
worst = 379.38608155686524
misses = 0
mean = 415.98132268452446
sigma = 7.803412078523327
read0_ns_mean = 7.531605032987582
read0_ns_sigma = 4.721246071152324
edge = 21.695343246444555

[violations]
hold_snm0 = -3.313699226176654
hold_snm1 = -0.41335577662918893
read_held0 = -7.999974726890641
read_held1 = -7.965792566987602
write_t0 = -0.9815107077867151
write_t1 = -0.9834842284108217
halfselect_held1 = -7.965792567077813
halfselect_duty = -0.4620363814234729
write_read_16x2 = -2.972501157775564

[nominal]

[nominal.tt]
write0_ns = 0.47055225532836964
write0_margin_mv = 419.29222302941355
write0_held_mv = 799.9998203350729
write1_ns = 0.6414810668179456
write1_margin_mv = 426.4215118134942
write1_held_mv = 799.8246989527108
margin_mv = 419.29222302941355
read0_ns = 3.5721330820601906
read_held0_mv = 799.9998203399177
read_q0_mv = 50.45887114748483
read_held1_mv = 799.824698817194
read_q1_mv = 799.999969647512
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9989145174622536
halfselect_held1_mv = 799.8246988366674
snm0_mv = 479.1481829794184
snm1_mv = 217.92797855579624
leak_q1_pa = 0.02702048654268374
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 0.8757467144563919

[nominal.ss]
write0_ns = 0.6474700074051967
write0_margin_mv = 417.5884627121566
write0_held_mv = 799.9998164871208
write1_ns = 0.7387656525022521
write1_margin_mv = 425.6934879051043
write1_held_mv = 799.6360002111078
margin_mv = 417.5884627121566
read0_ns = 5.501580766982158
read_held0_mv = 799.9998164928409
read_q0_mv = 49.615718133147254
read_held1_mv = 799.6359998234407
read_q1_mv = 799.9999530878813
halfselect_qb_mv = 81.13286825007994
halfselect_duty_max = 0.9993183361366391
halfselect_held1_mv = 799.6359998575675
snm0_mv = 466.50526956956384
snm1_mv = 229.82749833805147
leak_q1_pa = 0.01785897818518123
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7084977637463825

[nominal.ff]
write0_ns = 0.35218609669248657
write0_margin_mv = 419.38781158162027
write0_held_mv = 799.9998099456769
write1_ns = 0.595658836179453
write1_margin_mv = 411.1497336797463
write1_held_mv = 799.7760633568909
margin_mv = 411.1497336797463
read0_ns = 2.5278764448128896
read_held0_mv = 799.9998099505135
read_q0_mv = 51.12050055990572
read_held1_mv = 799.77606333814
read_q1_mv = 799.9999781979492
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9978107716888189
halfselect_held1_mv = 799.7760633534427
snm0_mv = 483.91338783258715
snm1_mv = 193.58064045187353
leak_q1_pa = 0.044271010468666105
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.1393295171333186

[nominal.sf]
write0_ns = 0.26505651418963616
write0_margin_mv = 419.41318315194553
write0_held_mv = 799.9974726255991
write1_ns = 0.575578081891706
write1_margin_mv = 425.67158173043975
write1_held_mv = 799.9626654845684
margin_mv = 419.41318315194553
read0_ns = 2.0590999754780626
read_held0_mv = 799.9974726890641
read_q0_mv = 41.368509086821355
read_held1_mv = 799.9626650218386
read_q1_mv = 799.9992611504099
halfselect_qb_mv = 81.53903682339532
halfselect_duty_max = 0.9984412509948015
halfselect_held1_mv = 799.9626656328642
snm0_mv = 391.3699226176654
snm1_mv = 196.30281615286984
leak_q1_pa = 0.14903117802333998
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27636458242020717

[nominal.fs]
write0_ns = 0.9244646106642449
write0_margin_mv = 412.56603187141707
write0_held_mv = 799.9999871880441
write1_ns = 0.8257885794589157
write1_margin_mv = 397.2501157775564
write1_held_mv = 796.5792584142084
margin_mv = 397.2501157775564
read0_ns = 8.337150578991569
read_held0_mv = 799.999987188229
read_q0_mv = 47.9503937078753
read_held1_mv = 796.5792566987602
read_q1_mv = 799.9999978069702
halfselect_qb_mv = 112.60545144804098
halfselect_duty_max = 0.9581036381423473
halfselect_held1_mv = 796.5792567077813
snm0_mv = 435.607078406715
snm1_mv = 101.3355776629189
leak_q1_pa = 0.014409046872332354
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06175329165024868

[fault_snm1_mv]
tt = 150.30874180950408
ss = 184.58690679555525
ff = 106.77789278303631
sf = 189.04962841780736
fs = 11.397267109786313
