# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 168
batch = 10
seed = 1
tier = 2
area_um2 = 6.24375
width_nm = 5625
height_nm = 1110
deck = 1
place = 2
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 195
w3 = 810
w5 = 905

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 444.8633237906128
misses = 0
mean = 465.95071083424926
sigma = 9.457785990060712

[screen.rows."hold_snm1@ss"]
worst = 208.26561961901058
misses = 0
mean = 230.27140410513783
sigma = 8.945646042264194

[screen.rows."read_held0@ss"]
worst = 799.9996712882834
misses = 0
mean = 799.9998032935741
sigma = 5.738512822260676e-05

[screen.rows."read_held1@ss"]
worst = 799.3928325034708
misses = 0
mean = 799.6018213633016
sigma = 0.09847002556294804

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.709303426281304
sigma = 19.870995001905225

[screen.rows."write_t1@ss"]
worst = 0.7800451667624486
misses = 0
mean = 0.7356928431276734
sigma = 0.024399618605906913

[screen.rows."halfselect_held1@ss"]
worst = 799.3928325607685
misses = 0
mean = 799.6018213857939
sigma = 0.09847002478828092

[screen.rows."halfselect_duty@ss"]
worst = 0.9991044774651527
misses = 0
mean = 0.9998284994702166
sigma = 0.0002549817185126972
edge = 0.9990635543146785

[screen.rows."write_read_16x2@ss"]
worst = -53.71726686078115
misses = 1
mean = 384.0446474870763
sigma = 107.86465805180546

[violations]
hold_snm0 = -3.287923641610286
hold_snm1 = -0.39160752891054884
read_held0 = -7.999971749748161
read_held1 = -7.9650001380545925
write_t0 = -0.9820816120157336
write_t1 = -0.9837218064833922
halfselect_held1 = -7.965000138156434
halfselect_duty = -0.4299977672696109
write_read_16x2 = -2.9736913294650136

[nominal]

[nominal.tt]
write0_ns = 0.45562767605335175
write0_margin_mv = 418.97729054811293
write0_held_mv = 799.9998064029555
write1_ns = 0.6386333589197051
write1_margin_mv = 425.66314358038625
write1_held_mv = 799.8321757706503
margin_mv = 418.97729054811293
read0_ns = 3.550531497439863
read_held0_mv = 799.9998064084494
read_q0_mv = 50.434878099477885
read_held1_mv = 799.8321756516591
read_q1_mv = 799.9999696573697
halfselect_qb_mv = 81.59562676807501
halfselect_duty_max = 0.9991117790341377
halfselect_held1_mv = 799.832175671068
snm0_mv = 479.58995510534487
snm1_mv = 218.97247927633998
leak_q1_pa = 0.026926377794112
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8726843392460574

[nominal.ss]
write0_ns = 0.6300707655871172
write0_margin_mv = 417.3206339358034
write0_held_mv = 799.9997932301147
write1_ns = 0.7331816478332343
write1_margin_mv = 424.881462440118
write1_held_mv = 799.6530171799208
margin_mv = 417.3206339358034
read0_ns = 6.50653859183771
read_held0_mv = 799.9997932371681
read_q0_mv = 49.55402761490962
read_held1_mv = 799.6530171996741
read_q1_mv = 799.9999531238717
halfselect_qb_mv = 80.95070059756858
halfselect_duty_max = 0.99966009426862
halfselect_held1_mv = 799.6530172299915
snm0_mv = 465.2386939662968
snm1_mv = 232.04886453384907
leak_q1_pa = 0.017766443271465964
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.6951729615856226

[nominal.ff]
write0_ns = 0.3410959697783511
write0_margin_mv = 419.03147820526186
write0_held_mv = 799.99979995142
write1_ns = 0.5935219074160898
write1_margin_mv = 410.972804188985
write1_held_mv = 799.7734088343651
margin_mv = 410.972804188985
read0_ns = 2.5116908610969944
read_held0_mv = 799.9997999563525
read_q0_mv = 51.10385515796037
read_held1_mv = 799.7734088334156
read_q1_mv = 799.9999781954565
halfselect_qb_mv = 83.33277433939894
halfselect_duty_max = 0.9976467248052359
halfselect_held1_mv = 799.7734088488664
snm0_mv = 484.81398815567337
snm1_mv = 191.45903013228298
leak_q1_pa = 0.044343326157963686
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13955787065061828

[nominal.sf]
write0_ns = 0.25847991281921345
write0_margin_mv = 419.1423359950246
write0_held_mv = 799.9971749099938
write1_ns = 0.5729714248776929
write1_margin_mv = 424.8434622830726
write1_held_mv = 799.964288773274
margin_mv = 419.1423359950246
read0_ns = 2.469211981619324
read_held0_mv = 799.9971749748161
read_q0_mv = 39.943837049183614
read_held1_mv = 799.9642883036383
read_q1_mv = 799.9992612077272
halfselect_qb_mv = 81.52897019697281
halfselect_duty_max = 0.998478502035141
halfselect_held1_mv = 799.9642889052716
snm0_mv = 388.7923641610286
snm1_mv = 196.53040878263855
leak_q1_pa = 0.14894878104533418
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2762117848195891

[nominal.fs]
write0_ns = 0.8959193992133212
write0_margin_mv = 412.2136367684242
write0_held_mv = 799.9999864763258
write1_ns = 0.8139096758303879
write1_margin_mv = 397.36913294650134
write1_held_mv = 796.5000150145813
margin_mv = 397.36913294650134
read0_ns = 8.281351609001334
read_held0_mv = 799.9999864765553
read_q0_mv = 47.94672210896151
read_held1_mv = 796.5000138054593
read_q1_mv = 799.999997801785
halfselect_qb_mv = 114.86014625228529
halfselect_duty_max = 0.9548997767269611
halfselect_held1_mv = 796.5000138156433
snm0_mv = 435.78965137226095
snm1_mv = 99.16075289105488
leak_q1_pa = 0.014622634700311998
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06266843856290541

[fault_snm1_mv]
tt = 151.85813063694457
ss = 189.05143136806043
ff = 104.3575530302764
sf = 189.79887726544666
fs = 9.344174202903151
