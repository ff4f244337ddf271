# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 208
batch = 13
seed = 1
tier = 2
area_um2 = 5.8351
width_nm = 4945
height_nm = 1180
deck = 0
place = 0
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 650
l1 = 185
l2 = 335
l3 = 285
l4 = 255
l5 = 195
w3 = 445
w5 = 750

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 440.8791124685194
misses = 0
mean = 462.6512164011011
sigma = 9.926986707409219

[screen.rows."hold_snm1@ss"]
worst = 209.7927391721566
misses = 0
mean = 235.60279749141708
sigma = 10.138868052383048

[screen.rows."read_held0@ss"]
worst = 799.9996615339737
misses = 0
mean = 799.9998026363025
sigma = 6.101305145654697e-05

[screen.rows."read_held1@ss"]
worst = 799.2967874695486
misses = 0
mean = 799.5489887052112
sigma = 0.11800252324917596

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.647982454287803
sigma = 19.883966204201883

[screen.rows."write_t1@ss"]
worst = 0.7539088140010648
misses = 0
mean = 0.7121647442930742
sigma = 0.02508337150784188

[screen.rows."halfselect_held1@ss"]
worst = 799.2967875416723
misses = 0
mean = 799.548988750318
sigma = 0.11800252207049837

[screen.rows."halfselect_duty@ss"]
worst = 0.9989106748253107
misses = 0
mean = 0.9998865650268272
sigma = 0.0002696867829554665
edge = 0.9990775046779607

[screen.rows."write_read_16x2@ss"]
worst = -83.64184682175724
misses = 1
mean = 375.8479452095317
sigma = 122.09643841035802

[violations]
hold_snm0 = -3.268594569697179
hold_snm1 = -0.31031270257970234
read_held0 = -7.999969584257063
read_held1 = -7.958101615099481
write_t0 = -0.9854058104014675
write_t1 = -0.9848352967170948
halfselect_held1 = -7.958101615482333
halfselect_duty = -0.29541440954804377
write_read_16x2 = -2.9781997239891367

[nominal]

[nominal.tt]
write0_ns = 0.4105173544533596
write0_margin_mv = 419.41845628224286
write0_held_mv = 799.9998094221065
write1_ns = 0.6254213172387892
write1_margin_mv = 422.2163525624678
write1_held_mv = 799.818092692184
margin_mv = 419.41845628224286
read0_ns = 3.531023788756883
read_held0_mv = 799.999809427733
read_q0_mv = 52.00392696499795
read_held1_mv = 799.8180925930221
read_q1_mv = 799.9999541680319
halfselect_qb_mv = 81.56647015083924
halfselect_duty_max = 0.9992222739383578
halfselect_held1_mv = 799.8180926197184
snm0_mv = 473.30984392001136
snm1_mv = 221.93718921253517
leak_q1_pa = 0.04237387350725097
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.3734151415478901

[nominal.ss]
write0_ns = 0.5796589320546897
write0_margin_mv = 417.8780661187244
write0_held_mv = 799.9997926889336
write1_ns = 0.7084826024511841
write1_margin_mv = 421.3094801522594
write1_held_mv = 799.6108369936932
margin_mv = 417.8780661187244
read0_ns = 6.149499462203437
read_held0_mv = 799.9997926959726
read_q0_mv = 50.29704318298989
read_held1_mv = 799.6108366165357
read_q1_mv = 799.9999380661619
halfselect_qb_mv = 81.00551548578707
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6108366536398
snm0_mv = 462.48725389812995
snm1_mv = 237.85800768020127
leak_q1_pa = 0.02654560599113509
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.0259804324590975

[nominal.ff]
write0_ns = 0.2935871969666266
write0_margin_mv = 419.2463573897746
write0_held_mv = 799.9998058960238
write1_ns = 0.5826300277124119
write1_margin_mv = 410.08771653447127
write1_held_mv = 799.7635572378674
margin_mv = 410.08771653447127
read0_ns = 2.4712072051419227
read_held0_mv = 799.9998059011162
read_q0_mv = 53.471673607816825
read_held1_mv = 799.7635571956025
read_q1_mv = 799.9999620521241
halfselect_qb_mv = 83.29079520118916
halfselect_duty_max = 0.9976256797090173
halfselect_held1_mv = 799.7635572193641
snm0_mv = 474.8962067429954
snm1_mv = 191.41374554353683
leak_q1_pa = 0.07297179353826788
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.2296563306770543

[nominal.sf]
write0_ns = 0.24360574707666416
write0_margin_mv = 419.7616104068976
write0_held_mv = 799.996958373697
write1_ns = 0.562724464596954
write1_margin_mv = 420.980681785472
write1_held_mv = 799.9615774804471
margin_mv = 419.7616104068976
read0_ns = 2.3151947503970263
read_held0_mv = 799.9969584257063
read_q0_mv = 34.758895102826536
read_held1_mv = 799.9615765749662
read_q1_mv = 799.998682308582
halfselect_qb_mv = 81.43671043161011
halfselect_duty_max = 0.9985712552443147
halfselect_held1_mv = 799.9615774990955
snm0_mv = 386.8594569697179
snm1_mv = 198.0791176515328
leak_q1_pa = 0.27341258597435303
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5070158899235813

[nominal.fs]
write0_ns = 0.7297094799266262
write0_margin_mv = 412.0629495859469
write0_held_mv = 799.999987208678
write1_ns = 0.7582351641452618
write1_margin_mv = 397.81997239891365
write1_held_mv = 795.8101614354359
margin_mv = 397.81997239891365
read0_ns = 8.112621451494533
read_held0_mv = 799.9999872089813
read_q0_mv = 53.72069043555416
read_held1_mv = 795.8101615099481
read_q1_mv = 799.9999974231699
halfselect_qb_mv = 139.19715142428797
halfselect_duty_max = 0.9414414409548044
halfselect_held1_mv = 795.8101615482333
snm0_mv = 412.687031479757
snm1_mv = 91.03127025797023
leak_q1_pa = 0.01714059937821949
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07345971646562459

[fault_snm1_mv]
tt = 164.69964461417868
ss = 201.66562198607343
ff = 117.17852853554942
sf = 193.60121780348314
fs = 15.10066850247788
