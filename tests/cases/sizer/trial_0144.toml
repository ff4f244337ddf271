# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 144
batch = 9
seed = 1
tier = 2
area_um2 = 5.99465
width_nm = 5305
height_nm = 1130
deck = 0
place = 0
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 185
l2 = 170
l3 = 215
l4 = 285
l5 = 195
w3 = 915
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.8863884662928
misses = 0
mean = 464.20098240231215
sigma = 9.163392434014225

[screen.rows."hold_snm1@ss"]
worst = 219.4052300341496
misses = 0
mean = 235.11078260897722
sigma = 8.18256747107348

[screen.rows."read_held0@ss"]
worst = 799.9996929394429
misses = 0
mean = 799.9998082302624
sigma = 5.204425739925174e-05

[screen.rows."read_held1@ss"]
worst = 799.2404149923996
misses = 0
mean = 799.546267194186
sigma = 0.11930426660495932

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.580279235040808
sigma = 19.898448915663057

[screen.rows."write_t1@ss"]
worst = 0.7839291502681363
misses = 0
mean = 0.7283712481893007
sigma = 0.024202490577582007

[screen.rows."halfselect_held1@ss"]
worst = 799.2404150221016
misses = 0
mean = 799.546267228178
sigma = 0.11930426668927803

[screen.rows."halfselect_duty@ss"]
worst = 0.9965325929224491
misses = 0
mean = 0.9977751530629272
sigma = 0.0005826310433712127
edge = 0.9960272599328136

[screen.rows."write_read_16x2@ss"]
worst = 87.97850957019493
misses = 1
mean = 382.43087935032577
sigma = 91.27166721055296

[violations]
hold_snm0 = -3.30217390434906
hold_snm1 = -0.2523593621957424
read_held0 = -7.999972182650354
read_held1 = -7.953658582681111
write_t0 = -0.9870567994909751
write_t1 = -0.9841998991028188
halfselect_held1 = -7.953658588081474
halfselect_duty = -0.1394434617310758
write_read_16x2 = -2.9511403487599854

[nominal]

[nominal.tt]
write0_ns = 0.27722053547481984
write0_margin_mv = 414.9922924060604
write0_held_mv = 799.9998289152405
write1_ns = 0.6284452433687733
write1_margin_mv = 426.7221849157906
write1_held_mv = 799.8056193898349
margin_mv = 414.9922924060604
read0_ns = 1.96786305564585
read_held0_mv = 799.9998289242081
read_q0_mv = 69.95475143897451
read_held1_mv = 799.8056193749799
read_q1_mv = 799.9998894812851
halfselect_qb_mv = 79.76515610373885
halfselect_duty_max = 0.9983237758278847
halfselect_held1_mv = 799.8056194362804
snm0_mv = 479.5950529696366
snm1_mv = 215.69184365846522
leak_q1_pa = 0.23955454898390088
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 7.76440333558049

[nominal.ss]
write0_ns = 0.5091190054382952
write0_margin_mv = 413.87706598455446
write0_held_mv = 799.9998227883294
write1_ns = 0.7341535835017083
write1_margin_mv = 426.49164425093386
write1_held_mv = 799.5557091019379
margin_mv = 413.87706598455446
read0_ns = 4.835600081337645
read_held0_mv = 799.9998227948134
read_q0_mv = 52.20128825450704
read_held1_mv = 799.5557093825864
read_q1_mv = 799.9999463627124
halfselect_qb_mv = 79.87857142857149
halfselect_duty_max = 0.9978323690593243
halfselect_held1_mv = 799.555709413495
snm0_mv = 465.7158276974328
snm1_mv = 234.7422837825677
leak_q1_pa = 0.045698329795824194
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 6.932559699497891

[nominal.ff]
write0_ns = 0.1812323440979995
write0_margin_mv = 413.6711824455755
write0_held_mv = 799.9998086714177
write1_ns = 0.5662588670495836
write1_margin_mv = 409.5506157201001
write1_held_mv = 799.7615317090886
margin_mv = 409.5506157201001
read0_ns = 1.223729004604607
read_held0_mv = 799.999808684297
read_q0_mv = 89.40806905046372
read_held1_mv = 799.7615315659727
read_q1_mv = 799.9997458698276
halfselect_qb_mv = 80.9871314927469
halfselect_duty_max = 0.996744966134429
halfselect_held1_mv = 799.7615316985779
snm0_mv = 486.14205330751406
snm1_mv = 186.381068659747
leak_q1_pa = 1.3100693083524864
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 4.123044001291174

[nominal.sf]
write0_ns = 0.14298346543032991
write0_margin_mv = 413.22215516698446
write0_held_mv = 799.9972182123839
write1_ns = 0.5501163703272027
write1_margin_mv = 425.80880560147295
write1_held_mv = 799.9565142845214
margin_mv = 413.22215516698446
read0_ns = 1.3085554328683173
read_held0_mv = 799.9972182650354
read_q0_mv = 36.45392518060052
read_held1_mv = 799.9565115084046
read_q1_mv = 799.9961219699967
halfselect_qb_mv = 79.4180212260858
halfselect_duty_max = 0.9975858489051461
halfselect_held1_mv = 799.9565139476211
snm0_mv = 390.217390434906
snm1_mv = 184.5257403201389
leak_q1_pa = 2.233807399040066
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.142369095065795

[nominal.fs]
write0_ns = 0.6471600254512442
write0_margin_mv = 409.4529186796124
write0_held_mv = 799.9999887007131
write1_ns = 0.7900050448590576
write1_margin_mv = 395.1140348759985
write1_held_mv = 795.3658582739702
margin_mv = 395.1140348759985
read0_ns = 5.145812693599538
read_held0_mv = 799.9999887008971
read_q0_mv = 51.04946755550946
read_held1_mv = 795.3658582681111
read_q1_mv = 799.9999959360578
halfselect_qb_mv = 183.44294003868487
halfselect_duty_max = 0.9258443461731076
halfselect_held1_mv = 795.3658588081474
snm0_mv = 418.4064019720596
snm1_mv = 85.23593621957424
leak_q1_pa = 0.03883011929037843
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.16641480793385668

[fault_snm1_mv]
tt = 181.29997653615234
ss = 210.9497638471575
ff = 144.13992101432808
sf = 182.53389669380024
fs = 30.22216036675193
