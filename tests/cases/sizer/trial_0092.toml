# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 92
batch = 5
seed = 1
tier = 2
area_um2 = 6.56205
width_nm = 5335
height_nm = 1230
deck = 2
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 290
l2 = 325
l3 = 215
l4 = 335
l5 = 180
w3 = 445
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 450.7074626982042
misses = 0
mean = 471.37918914250406
sigma = 10.122220631865549

[screen.rows."hold_snm1@ss"]
worst = 218.1021987958034
misses = 0
mean = 230.193904975249
sigma = 7.248922849507371

[screen.rows."read_held0@ss"]
worst = 799.9994984566283
misses = 0
mean = 799.9996785297116
sigma = 7.566791835272147e-05

[screen.rows."read_held1@ss"]
worst = 799.7223143862234
misses = 0
mean = 799.8128781339728
sigma = 0.037106299630323664

[screen.rows."write_t0@ss"]
worst = 0.3462622690172097
misses = 0
mean = 0.3031243536564081
sigma = 0.023349066971199508

[screen.rows."write_t1@ss"]
worst = 0.7056711524226671
misses = 0
mean = 0.6729133467219087
sigma = 0.012131381863361242

[screen.rows."halfselect_held1@ss"]
worst = 799.7223144701841
misses = 0
mean = 799.8128782339376
sigma = 0.03710630041443193

[screen.rows."halfselect_duty@ss"]
worst = 0.99972178414464
misses = 0
mean = 0.9999253960947195
sigma = 9.242912984100318e-05
edge = 0.9996481087051965

[screen.rows."write_read_16x2@ss"]
worst = 418.19245197435396
misses = 0
mean = 418.4633182084011
sigma = 0.1258553771059188
read0_ns_mean = 2.352704149867049
read0_ns_sigma = 0.9088892616091142
edge = 5.079371934694391

[violations]
hold_snm0 = -3.3377664512000127
hold_snm1 = -0.2761158183609972
read_held0 = -7.999964066984753
read_held1 = -7.962167775780672
write_t0 = -0.9928085344714325
write_t1 = -0.9859903804175255
halfselect_held1 = -7.9621677775481645
halfselect_duty = -0.2361236670464273
write_read_16x2 = -2.9776849583491116

[nominal]

[nominal.tt]
write0_ns = 0.20045964809844463
write0_margin_mv = 419.0233517144941
write0_held_mv = 799.9997372587509
write1_ns = 0.6090815472365136
write1_margin_mv = 422.1233466440869
write1_held_mv = 799.8948626645289
margin_mv = 419.0233517144941
read0_ns = 1.620806522801118
read_held0_mv = 799.9997372731993
read_q0_mv = 72.83097180166529
read_held1_mv = 799.894862375378
read_q1_mv = 799.999798328337
halfselect_qb_mv = 78.04762321522348
halfselect_duty_max = 0.9990728246048093
halfselect_held1_mv = 799.8948624846287
snm0_mv = 489.4820294116718
snm1_mv = 214.02061044166766
leak_q1_pa = 0.3298862918943435
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 10.691770328202965

[nominal.ss]
write0_ns = 0.2998369314429983
write0_margin_mv = 418.4779302138985
write0_held_mv = 799.9996988015296
write1_ns = 0.6726227250038335
write1_margin_mv = 421.27189758241036
write1_held_mv = 799.8149276085073
margin_mv = 418.4779302138985
read0_ns = 1.9729663416760133
read_held0_mv = 799.9996988125773
read_q0_mv = 54.73101603049719
read_held1_mv = 799.8149273100744
read_q1_mv = 799.9998281747519
halfselect_qb_mv = 77.47726274854173
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8149274054525
snm0_mv = 473.063545386786
snm1_mv = 230.13224597408123
leak_q1_pa = 0.11284332843142231
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 17.118636819684536

[nominal.ff]
write0_ns = 0.1308191240160408
write0_margin_mv = 417.8900585799562
write0_held_mv = 799.9997394795408
write1_ns = 0.5519579327848305
write1_margin_mv = 410.10888630179653
write1_held_mv = 799.7862835688634
margin_mv = 410.10888630179653
read0_ns = 1.2556014759805407
read_held0_mv = 799.9997394943736
read_q0_mv = 82.9431665680794
read_held1_mv = 799.7862832654674
read_q1_mv = 799.9997519031824
halfselect_qb_mv = 79.3612183490406
halfselect_duty_max = 0.9970063073560596
halfselect_held1_mv = 799.7862833931705
snm0_mv = 494.8847086285198
snm1_mv = 184.90785907053817
leak_q1_pa = 0.9657873459301136
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.0395048248188132

[nominal.sf]
write0_ns = 0.11637799188342157
write0_margin_mv = 418.0809489522859
write0_held_mv = 799.9964066604183
write1_ns = 0.5392052791182635
write1_margin_mv = 420.80708765860544
write1_held_mv = 799.9736497444245
margin_mv = 418.0809489522859
read0_ns = 1.0093191800798849
read_held0_mv = 799.9964066984753
read_q0_mv = 28.37638384614622
read_held1_mv = 799.9736441964259
read_q1_mv = 799.9955567377783
halfselect_qb_mv = 78.07727724486882
halfselect_duty_max = 0.9978999029844999
halfselect_held1_mv = 799.9736468798989
snm0_mv = 393.77664512000126
snm1_mv = 182.81733096627354
leak_q1_pa = 1.5114879833855177
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.8029010525393057

[nominal.fs]
write0_ns = 0.35957327642837456
write0_margin_mv = 415.8046801992332
write0_held_mv = 799.9999786258334
write1_ns = 0.700480979123725
write1_margin_mv = 397.76849583491116
write1_held_mv = 796.2167775903222
margin_mv = 397.76849583491116
read0_ns = 2.428665788972438
read_held0_mv = 799.9999786264103
read_q0_mv = 65.52621687544344
read_held1_mv = 796.2167775780672
read_q1_mv = 799.999987499579
halfselect_qb_mv = 136.40793918918928
halfselect_duty_max = 0.9355123667046428
halfselect_held1_mv = 796.2167777548165
snm0_mv = 437.0011936693607
snm1_mv = 87.61158183609972
leak_q1_pa = 0.09646211780733882
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.41341064033842106

[fault_snm1_mv]
tt = 151.17161438476722
ss = 189.39856986560912
ff = 105.4152988486909
sf = 177.8889377516953
fs = 4.904177771945861
