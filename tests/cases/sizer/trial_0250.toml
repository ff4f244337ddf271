# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer extract tests/cases/sizer/trial_0250.toml --jobs 8 --folder build/sizer)
trial = 250
batch = 15
seed = 1
tier = 2
area_um2 = 5.50955
width_nm = 5455
height_nm = 1010
deck = 2
place = 2
refused = "tier 3: write_t0@ss: 1 of 240 copies miss; write_read_16x2@ss: 1 of 240 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 250
l3 = 200
l4 = 160
l5 = 195
w3 = 555
w5 = 990

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 426.7797183439071
misses = 0
mean = 445.543825662455
sigma = 9.155516365293506

[screen.rows."hold_snm1@ss"]
worst = 212.69718658998985
misses = 0
mean = 240.27927565413813
sigma = 9.878316161230048

[screen.rows."read_held0@ss"]
worst = 799.9995647263388
misses = 0
mean = 799.9997594350729
sigma = 7.703724752621231e-05

[screen.rows."read_held1@ss"]
worst = 799.051731883585
misses = 0
mean = 799.4143349928514
sigma = 0.16799962546512512

[screen.rows."write_t0@ss"]
worst = 0.861361944484667
misses = 0
mean = 0.6694319178778841
sigma = 0.08864868050776777

[screen.rows."write_t1@ss"]
worst = 0.8487960570878528
misses = 0
mean = 0.7708238192568094
sigma = 0.03876091979977002

[screen.rows."halfselect_held1@ss"]
worst = 799.0517319244618
misses = 0
mean = 799.4143350186187
sigma = 0.16799962492477782

[screen.rows."halfselect_duty@ss"]
worst = 0.9993333332240582
misses = 0
mean = 0.9999088110635057
sigma = 0.00019537063634018518
edge = 0.9993226991544851

[screen.rows."write_read_16x2@ss"]
worst = 393.53751276357866
misses = 0
mean = 416.1450519632924
sigma = 4.830680906694379
read0_ns_mean = 7.201266637628066
read0_ns_sigma = 4.5552662350638995
edge = 20.867065342819764

[violations]
hold_snm0 = -2.977358865573213
hold_snm1 = -0.4604421599453218
read_held0 = -7.999923149899605
read_held1 = -7.959671990571722
write_t0 = -0.9814579157852392
write_t1 = -0.982950013586522
halfselect_held1 = -7.959671990637536
halfselect_duty = -0.5509528489261861
write_read_16x2 = -2.967522286957922

[nominal]

[nominal.tt]
write0_ns = 0.4503371487516894
write0_margin_mv = 418.8260437657236
write0_held_mv = 799.9995817616224
write1_ns = 0.6284701546022262
write1_margin_mv = 425.39758360122727
write1_held_mv = 799.8386969442137
margin_mv = 418.8260437657236
read0_ns = 3.435783229535801
read_held0_mv = 799.9995817731506
read_q0_mv = 49.5199379114688
read_held1_mv = 799.8386969411702
read_q1_mv = 799.9999866673976
halfselect_qb_mv = 103.34457089808838
halfselect_duty_max = 0.999480159021914
halfselect_held1_mv = 799.8386969536953
snm0_mv = 440.0220880800558
snm1_mv = 234.9804905539894
leak_q1_pa = 0.02699077940315764
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8748207809732648

[nominal.ss]
write0_ns = 0.6466218288589562
write0_margin_mv = 417.14654478207115
write0_held_mv = 799.9997446843795
write1_ns = 0.7520660111418636
write1_margin_mv = 424.6708699106458
write1_held_mv = 799.5033677829103
margin_mv = 417.14654478207115
read0_ns = 5.249983541593693
read_held0_mv = 799.999744692171
read_q0_mv = 47.21295796186503
read_held1_mv = 799.5033684279961
read_q1_mv = 799.9999731016666
halfselect_qb_mv = 98.2841637010677
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5033684489202
snm0_mv = 445.21378361129007
snm1_mv = 243.0536957627713
leak_q1_pa = 0.017868085483430107
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7098789792159956

[nominal.ff]
write0_ns = 0.3165413368969432
write0_margin_mv = 418.84336556652
write0_held_mv = 799.9990803346652
write1_ns = 0.5663397314729224
write1_margin_mv = 410.27164566488483
write1_held_mv = 799.8282086258473
margin_mv = 410.27164566488483
read0_ns = 2.3712898036620516
read_held0_mv = 799.999080358884
read_q0_mv = 52.2906682323209
read_held1_mv = 799.8282086200138
read_q1_mv = 799.9999921292568
halfselect_qb_mv = 112.0717786442462
halfselect_duty_max = 0.9991264501586556
halfselect_held1_mv = 799.828208628502
snm0_mv = 428.88310476346044
snm1_mv = 218.66372959837105
leak_q1_pa = 0.044484164615776756
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13999959053871455

[nominal.sf]
write0_ns = 0.25157402295146447
write0_margin_mv = 419.01411233168716
write0_held_mv = 799.9923148296704
write1_ns = 0.5490866400786558
write1_margin_mv = 424.7218241791226
write1_held_mv = 799.9738892475435
margin_mv = 419.01411233168716
read0_ns = 1.719002144559127
read_held0_mv = 799.9923149899605
read_q0_mv = 37.9979139907889
read_held1_mv = 799.9738890545475
read_q1_mv = 799.9996325820753
halfselect_qb_mv = 103.6727610455089
halfselect_duty_max = 0.9985614558681846
halfselect_held1_mv = 799.973889465513
snm0_mv = 357.7358865573213
snm1_mv = 223.818554028144
leak_q1_pa = 0.14895831963734896
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27622808483123806

[nominal.fs]
write0_ns = 0.9271042107380403
write0_margin_mv = 411.8350311507802
write0_held_mv = 799.9999771270213
write1_ns = 0.8524993206738998
write1_margin_mv = 396.7522286957922
write1_held_mv = 795.9671992430483
margin_mv = 396.7522286957922
read0_ns = 8.105663663560549
read_held0_mv = 799.999977127437
read_q0_mv = 46.37996343586792
read_held1_mv = 795.9671990571721
read_q1_mv = 799.9999990924279
halfselect_qb_mv = 133.37331081081092
halfselect_duty_max = 0.9669952848926187
halfselect_held1_mv = 795.9671990637536
snm0_mv = 377.1352488476205
snm1_mv = 106.04421599453218
leak_q1_pa = 0.014787216590095298
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06337402514367282

[fault_snm1_mv]
tt = 124.87905556694203
ss = 138.10004426201868
ff = 110.11775398580343
sf = 207.0208496374727
fs = 3.8229670996442166e-07

[tier3]
copies = 240
seed = 1001
passed = false
corners = ["ss"]
reasons = ["write_t0@ss: 1 of 240 copies miss", "write_read_16x2@ss: 1 of 240 copies miss"]

[tier3.rows]

[tier3.rows."hold_snm0@ss"]
worst = 407.5297720270322
misses = 0
mean = 443.47255409086125
sigma = 10.6882149853437

[tier3.rows."hold_snm1@ss"]
worst = 214.85867016340023
misses = 0
mean = 242.56271733305653
sigma = 11.111894155141407

[tier3.rows."read_held0@ss"]
worst = 799.9991881474723
misses = 0
mean = 799.9997238930803
sigma = 9.802447860784823e-05

[tier3.rows."read_held1@ss"]
worst = 798.6094270454187
misses = 0
mean = 799.4865633108573
sigma = 0.15839936685955894

[tier3.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 1.0855458947620835
sigma = 6.282705219133804

[tier3.rows."write_t1@ss"]
worst = 0.9058631694810231
misses = 0
mean = 0.7577250342705498
sigma = 0.03463821757051963

[tier3.rows."halfselect_held1@ss"]
worst = 798.6094270569962
misses = 0
mean = 799.4865633347869
sigma = 0.15839937065657742

[tier3.rows."halfselect_duty@ss"]
worst = 0.9988617673516273
misses = 0
mean = 0.9999193656801556
sigma = 0.00020342745024491544
edge = 0.9993090833294208

[tier3.rows."write_read_16x2@ss"]
worst = -136.70185491306708
misses = 1
mean = 413.5807138940626
sigma = 38.93646035365041

[tier3.rows."hold_snm0_mc@ss"]
value = 0.024101187067269637

[tier3.rows."hold_snm0_mc_mean@ss"]
value = 443.47255409086125

[tier3.rows."hold_snm1_mc@ss"]
value = 0.04581039607947645

[tier3.rows."hold_snm1_mc_mean@ss"]
value = 242.56271733305653

[tier4]
passed = true
write_recovery_ns = 5.0

[tier4.write_read_margin_mv]
tt = 421.09
ss = 419.95
ff = 416.58
sf = 422.05
fs = 403.8

[tier4.extracted]

[tier4.extracted.tt]
snm0_mv = 442.47
snm1_mv = 231.15
snm0_search_mv = 442.47
snm1_search_mv = 231.15
snm_gap_mv = 0.0078886
read_held0_mv = 800.0
read_bump_mv = 51.218
read_held1_mv = 799.82
write0_ns = 0.30073
write1_ns = 0.14027
halfselect_held1_mv = 799.82
halfselect_qb_mv = 101.69
halfselect_duty_max = 0.99951
leak_q0_pa = 1.0978
leak_q1_pa = 0.026118
peer_snm0_mv = 345.02
peer_snm1_mv = 345.02
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.58564
peer_write1_ns = 0.57927
peer_leak_pa = 0.030356
leak_ratio_q1 = 0.8604
area_5t_um2 = 5.5095
area_6t_um2 = 3.7536
area_ratio = 1.4678

[tier4.extracted.ss]
snm0_mv = 452.45
snm1_mv = 234.0
snm0_search_mv = 452.44
snm1_search_mv = 234.0
snm_gap_mv = 0.0087498
read_held0_mv = 800.0
read_bump_mv = 54.27
read_held1_mv = 799.22
write0_ns = 0.45919
write1_ns = 0.23759
halfselect_held1_mv = 799.22
halfselect_qb_mv = 98.953
halfselect_duty_max = 1.0
leak_q0_pa = 0.21913
leak_q1_pa = 0.017074
peer_snm0_mv = 347.93
peer_snm1_mv = 347.93
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 1.7701
peer_write1_ns = 1.7503
peer_leak_pa = 0.0062001
leak_ratio_q1 = 2.7539
area_5t_um2 = 5.5095
area_6t_um2 = 3.7536
area_ratio = 1.4678

[tier4.extracted.ff]
snm0_mv = 430.01
snm1_mv = 220.82
snm0_search_mv = 430.01
snm1_search_mv = 220.82
snm_gap_mv = 0.0012914
read_held0_mv = 800.0
read_bump_mv = 52.709
read_held1_mv = 799.93
write0_ns = 0.2238
write1_ns = 0.09558
halfselect_held1_mv = 799.93
halfselect_qb_mv = 106.33
halfselect_duty_max = 0.99917
leak_q0_pa = 5.9568
leak_q1_pa = 0.043494
peer_snm0_mv = 341.74
peer_snm1_mv = 341.74
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.28073
peer_write1_ns = 0.2788
peer_leak_pa = 0.31733
leak_ratio_q1 = 0.13706
area_5t_um2 = 5.5095
area_6t_um2 = 3.7536
area_ratio = 1.4678

[tier4.extracted.sf]
snm0_mv = 351.78
snm1_mv = 224.35
snm0_search_mv = 351.78
snm1_search_mv = 224.32
snm_gap_mv = 0.031119
read_held0_mv = 799.99
read_bump_mv = 56.503
read_held1_mv = 799.98
write0_ns = 0.1713
write1_ns = 0.090091
halfselect_held1_mv = 799.98
halfselect_qb_mv = 102.02
halfselect_duty_max = 0.99864
leak_q0_pa = 8.1572
leak_q1_pa = 0.14805
peer_snm0_mv = 236.29
peer_snm1_mv = 236.29
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.18075
peer_write1_ns = 0.17643
peer_leak_pa = 0.53875
leak_ratio_q1 = 0.2748
area_5t_um2 = 5.5095
area_6t_um2 = 3.7536
area_ratio = 1.4678

[tier4.extracted.fs]
snm0_mv = 377.92
snm1_mv = 89.723
snm0_search_mv = 377.92
snm1_search_mv = 89.723
snm_gap_mv = 0.00083027
read_held0_mv = 800.0
read_bump_mv = 55.063
read_held1_mv = 794.83
write0_ns = 0.64996
write1_ns = 0.28455
halfselect_held1_mv = 794.83
halfselect_qb_mv = 183.53
halfselect_duty_max = 0.9455
leak_q0_pa = 0.15763
leak_q1_pa = 0.013988
peer_snm0_mv = 271.81
peer_snm1_mv = 271.81
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 11.893
peer_write1_ns = 11.87
peer_leak_pa = 0.23289
leak_ratio_q1 = 0.060063
area_5t_um2 = 5.5095
area_6t_um2 = 3.7536
area_ratio = 1.4678

[tier4.guard_band]

[tier4.guard_band.snm0_mv]
tt = 2.447911919944204
ss = 7.23621638870992
ff = 1.1268952365395535
sf = -5.955886557321321
fs = 0.7847511523794992

[tier4.guard_band.snm1_mv]
tt = -3.8304905539893923
ss = -9.053695762771298
ff = 2.1562704016289445
sf = 0.5314459718559874
fs = -16.32121599453218

[tier4.guard_band.write0_ns]
tt = -0.1496071487516894
ss = -0.18743182885895626
ff = -0.0927413368969432
sf = -0.08027402295146446
fs = -0.2771442107380403

[tier4.guard_band.write1_ns]
tt = -0.4882001546022262
ss = -0.5144760111418636
ff = -0.4707597314729224
sf = -0.4589956400786558
fs = -0.5679493206738997

[tier4.guard_band.halfselect_duty_max]
tt = 2.9840978086004277e-05
ss = 0.0
ff = 4.354984134435913e-05
sf = 7.854413181540565e-05
fs = -0.02149528489261865

[tier4.guard_band.leak_ratio_q1]
tt = -0.014420780973264713
ss = 0.04402102078400416
ff = -0.002939590538714565
sf = -0.0014280848312380745
fs = -0.003311025143672826
