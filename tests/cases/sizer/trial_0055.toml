# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 55
batch = 3
seed = 1
tier = 2
area_um2 = 6.923000000000001
width_nm = 6020
height_nm = 1150
deck = 1
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 310
l3 = 275
l4 = 160
l5 = 195
w3 = 950
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.57538987669136
misses = 0
mean = 459.55605196701936
sigma = 9.54780349353126

[screen.rows."hold_snm1@ss"]
worst = 202.4717367449302
misses = 0
mean = 225.61528678637302
sigma = 8.848099401500312

[screen.rows."read_held0@ss"]
worst = 799.999595910222
misses = 0
mean = 799.9997767619908
sigma = 7.044436459964585e-05

[screen.rows."read_held1@ss"]
worst = 799.0022976010962
misses = 0
mean = 799.3821347316944
sigma = 0.17710028051563173

[screen.rows."write_t0@ss"]
worst = 0.8838898292663426
misses = 0
mean = 0.7184077096229987
sigma = 0.08128329541106318

[screen.rows."write_t1@ss"]
worst = 0.8855114938586297
misses = 0
mean = 0.8117416580719526
sigma = 0.04389538070203957

[screen.rows."halfselect_held1@ss"]
worst = 799.0022976787259
misses = 0
mean = 799.382134780384
sigma = 0.17710027920451493

[screen.rows."halfselect_duty@ss"]
worst = 0.9972231863066554
misses = 0
mean = 0.9985867753081644
sigma = 0.0005802231728301757
edge = 0.9968461057896739

[screen.rows."write_read_16x2@ss"]
worst = 298.3709242041295
misses = 0
mean = 414.50834386184545
sigma = 24.739926467819533
read0_ns_mean = 8.315417293602534
read0_ns_sigma = 5.657604517396208
edge = 25.288230845791155

[violations]
hold_snm0 = -2.990720549206448
hold_snm1 = -0.5046866781311702
read_held0 = -7.999928891346369
read_held1 = -7.964996011800906
write_t0 = -0.9812385105000316
write_t1 = -0.982196697700028
halfselect_held1 = -7.964996011919493
halfselect_duty = -0.5899201863855119
write_read_16x2 = -2.9732049972537533

[nominal]

[nominal.tt]
write0_ns = 0.5006612216602448
write0_margin_mv = 421.4263828183347
write0_held_mv = 799.9996003492358
write1_ns = 0.6422715588048078
write1_margin_mv = 427.5907707635948
write1_held_mv = 799.8345422624099
margin_mv = 421.4263828183347
read0_ns = 3.6038618609904773
read_held0_mv = 799.9996003617767
read_q0_mv = 51.79413122608651
read_held1_mv = 799.8345421035073
read_q1_mv = 799.9999740195141
halfselect_qb_mv = 103.39181202479082
halfselect_duty_max = 0.9989181384444237
halfselect_held1_mv = 799.8345421310687
snm0_mv = 462.93645634662664
snm1_mv = 223.83388397884818
leak_q1_pa = 0.02704152006482996
peer_leak_pa = 0.03085606856828571
leak_ratio_q1 = 0.8763760686163241

[nominal.ss]
write0_ns = 0.7015413695019692
write0_margin_mv = 419.5688425888883
write0_held_mv = 799.9997625249115
write1_ns = 0.7922114447245718
write1_margin_mv = 426.931339392485
write1_held_mv = 799.4759696166604
margin_mv = 419.5688425888883
read0_ns = 5.843305428879859
read_held0_mv = 799.9997625336806
read_q0_mv = 50.614060709692716
read_held1_mv = 799.475968850103
read_q1_mv = 799.99995847849
halfselect_qb_mv = 98.58598974587613
halfselect_duty_max = 0.9989224132150412
halfselect_held1_mv = 799.4759688887693
snm0_mv = 458.17386789940423
snm1_mv = 227.83314326868967
leak_q1_pa = 0.01796522999808481
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.7253289473684212

[nominal.ff]
write0_ns = 0.36121834097813554
write0_margin_mv = 421.62046276899275
write0_held_mv = 799.9991202946477
write1_ns = 0.5794343713518373
write1_margin_mv = 411.6598793026433
write1_held_mv = 799.8370578553228
margin_mv = 411.6598793026433
read0_ns = 2.536087751091131
read_held0_mv = 799.9991203191748
read_q0_mv = 52.820501666642706
read_held1_mv = 799.8370578346108
read_q1_mv = 799.9999817299815
halfselect_qb_mv = 112.01049021416482
halfselect_duty_max = 0.9986601797863841
halfselect_held1_mv = 799.8370578577573
snm0_mv = 462.81009132370076
snm1_mv = 215.0927435712401
leak_q1_pa = 0.04401362087291805
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.13851950906671973

[nominal.sf]
write0_ns = 0.30732697133320563
write0_margin_mv = 421.5685562339684
write0_held_mv = 799.9928889328119
write1_ns = 0.5652390145730664
write1_margin_mv = 426.89589741701616
write1_held_mv = 799.9721918866567
margin_mv = 421.5685562339684
read0_ns = 2.0956627990499044
read_held0_mv = 799.9928891346369
read_q0_mv = 43.34300835708157
read_held1_mv = 799.972191656873
read_q1_mv = 799.9993655830352
halfselect_qb_mv = 103.68592609791702
halfselect_duty_max = 0.9965498019009829
halfselect_held1_mv = 799.9721925193332
snm0_mv = 359.0720549206448
snm1_mv = 199.05328413391487
leak_q1_pa = 0.14904830841766525
peer_leak_pa = 0.539258633407147
leak_ratio_q1 = 0.2763948487499354

[nominal.fs]
write0_ns = 0.9380744749984125
write0_margin_mv = 414.8325208721092
write0_held_mv = 799.9999778351399
write1_ns = 0.8901651149985952
write1_margin_mv = 397.3204997253753
write1_held_mv = 796.4995983658234
margin_mv = 397.3204997253753
read0_ns = 8.0963566192666
read_held0_mv = 799.999977835672
read_q0_mv = 52.1435449882356
read_held1_mv = 796.4996011800906
read_q1_mv = 799.999998114364
halfselect_qb_mv = 125.05882352941184
halfselect_duty_max = 0.9708920186385512
halfselect_held1_mv = 796.4996011919493
snm0_mv = 433.9554186814697
snm1_mv = 110.46866781311702
leak_q1_pa = 0.013506990664824414
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.05788732184942048

[fault_snm1_mv]
tt = 124.55797943818445
ss = 132.74400341995488
ff = 113.10813997630797
sf = 187.4356968008223
fs = 4.2699394506898544e-07
