# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 34
batch = 2
seed = 1
tier = 2
area_um2 = 5.9044
width_nm = 5090
height_nm = 1160
deck = 0
place = 2
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 260
l3 = 340
l4 = 285
l5 = 195
w3 = 470
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.2763161947687
misses = 0
mean = 464.13808217348344
sigma = 11.706812984329675

[screen.rows."hold_snm1@ss"]
worst = 208.64036231486332
misses = 0
mean = 227.22429546312966
sigma = 7.450229081062557

[screen.rows."read_held0@ss"]
worst = 799.9994901844735
misses = 0
mean = 799.9996872068795
sigma = 9.21657867183028e-05

[screen.rows."read_held1@ss"]
worst = 799.5821239419031
misses = 0
mean = 799.7210147641268
sigma = 0.06561701868512795

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.813631955338703
sigma = 37.088599517825195

[screen.rows."write_t1@ss"]
worst = 0.7597087926082082
misses = 0
mean = 0.7129703045554171
sigma = 0.030822372915961727

[screen.rows."halfselect_held1@ss"]
worst = 799.5821240979308
misses = 0
mean = 799.7210148665691
sigma = 0.06561701505344532

[screen.rows."halfselect_duty@ss"]
worst = 0.9990827785804868
misses = 0
mean = 0.999751316344676
sigma = 0.0002265560140768321
edge = 0.9990716483024454

[screen.rows."write_read_16x2@ss"]
worst = -169.6023266426192
misses = 4
mean = 329.2838057713613
sigma = 185.27714532795693

[violations]
hold_snm0 = -3.1703992841499216
hold_snm1 = -0.43005672592252353
read_held0 = -7.999957633111498
read_held1 = -7.970273242656187
write_t0 = -0.9845236814403461
write_t1 = -0.9842891874635131
halfselect_held1 = -7.970273242933036
halfselect_duty = -0.4724964564144607
write_read_16x2 = -2.981544854055088

[nominal]

[nominal.tt]
write0_ns = 0.4037194322702149
write0_margin_mv = 417.4934544202832
write0_held_mv = 799.9997172207047
write1_ns = 0.6376687325520294
write1_margin_mv = 421.9365200812805
write1_held_mv = 799.8788467140037
margin_mv = 417.4934544202832
read0_ns = 3.6585803700719453
read_held0_mv = 799.9997172294813
read_q0_mv = 53.00867254973491
read_held1_mv = 799.8788464613087
read_q1_mv = 799.9998710089669
halfselect_qb_mv = 79.70210682692964
halfselect_duty_max = 0.9993492048233747
halfselect_held1_mv = 799.878846535283
snm0_mv = 487.2061351973778
snm1_mv = 219.32403800273647
leak_q1_pa = 0.07340352284335161
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.3790093610322436

[nominal.ss]
write0_ns = 0.5675671275466811
write0_margin_mv = 415.97884850039543
write0_held_mv = 799.9996734795969
write1_ns = 0.723407858438776
write1_margin_mv = 420.96191213052305
write1_held_mv = 799.7549608462208
margin_mv = 415.97884850039543
read0_ns = 11.58694305832286
read_held0_mv = 799.9996734899097
read_q0_mv = 48.543045981202106
read_held1_mv = 799.7549604997516
read_q1_mv = 799.9998426515456
halfselect_qb_mv = 79.13031871200926
halfselect_duty_max = 0.9997304575517774
halfselect_held1_mv = 799.754960596199
snm0_mv = 462.9580314874448
snm1_mv = 228.1530558768423
leak_q1_pa = 0.04054070447401248
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 6.150032894736842

[nominal.ff]
write0_ns = 0.2874101161899816
write0_margin_mv = 417.4771282545982
write0_held_mv = 799.999727472126
write1_ns = 0.5902171492022745
write1_margin_mv = 410.2230331161577
write1_held_mv = 799.8096962013889
margin_mv = 410.2230331161577
read0_ns = 2.6827353249156403
read_held0_mv = 799.9997274802245
read_q0_mv = 57.0776890481679
read_held1_mv = 799.8096960757225
read_q1_mv = 799.9998852388082
halfselect_qb_mv = 80.91718656949216
halfselect_duty_max = 0.9979745363816619
halfselect_held1_mv = 799.809696141102
snm0_mv = 499.87936821453377
snm1_mv = 196.48126417286298
leak_q1_pa = 0.13673262396452987
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.430324274771937

[nominal.sf]
write0_ns = 0.22416162264756778
write0_margin_mv = 418.7926042025327
write0_held_mv = 799.9957631877747
write1_ns = 0.5668545913281804
write1_margin_mv = 420.75828640604686
write1_held_mv = 799.9714827183809
margin_mv = 418.7926042025327
read0_ns = 4.847368661650563
read_held0_mv = 799.9957633111497
read_q0_mv = 45.21653352893093
read_held1_mv = 799.9714810407556
read_q1_mv = 799.9978657976609
halfselect_qb_mv = 79.80421874713218
halfselect_duty_max = 0.998122756369412
halfselect_held1_mv = 799.9714825328042
snm0_mv = 377.0399284149922
snm1_mv = 187.59657084217935
leak_q1_pa = 0.2824446655366984
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5237675973791203

[nominal.fs]
write0_ns = 0.7738159279826924
write0_margin_mv = 410.61986864143006
write0_held_mv = 799.9999801620397
write1_ns = 0.7855406268243428
write1_margin_mv = 398.1544854055088
write1_held_mv = 797.0273244511716
margin_mv = 398.1544854055088
read0_ns = 7.276467165329407
read_held0_mv = 799.9999801622889
read_q0_mv = 41.76342729281239
read_held1_mv = 797.0273242656187
read_q1_mv = 799.9999898901037
halfselect_qb_mv = 104.82713239659616
halfselect_duty_max = 0.9591496456414461
halfselect_held1_mv = 797.0273242933036
snm0_mv = 458.92661484394586
snm1_mv = 103.00567259225235
leak_q1_pa = 0.029695646983074475
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.12726753997933193

[fault_snm1_mv]
tt = 162.63959168310873
ss = 194.8153279221654
ff = 117.16574416618336
sf = 183.41875718306292
fs = 17.37189559784393
