# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 94
batch = 5
seed = 1
tier = 2
area_um2 = 7.4399999999999995
width_nm = 6200
height_nm = 1200
deck = 2
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 745
l1 = 305
l2 = 335
l3 = 300
l4 = 285
l5 = 195
w3 = 900
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.784860049354
misses = 0
mean = 468.981823369777
sigma = 10.240780240913523

[screen.rows."hold_snm1@ss"]
worst = 191.56336588971556
misses = 0
mean = 200.20239585610597
sigma = 4.964276770447506

[screen.rows."read_held0@ss"]
worst = 799.9996367646561
misses = 0
mean = 799.99975554572
sigma = 5.549779349266657e-05

[screen.rows."read_held1@ss"]
worst = 799.5696729889062
misses = 0
mean = 799.7198187797928
sigma = 0.06014306294772094

[screen.rows."write_t0@ss"]
worst = 0.42437351783866006
misses = 0
mean = 0.3969736048917704
sigma = 0.01555282972363051

[screen.rows."write_t1@ss"]
worst = 0.7562148695649
misses = 0
mean = 0.7180611736045245
sigma = 0.018611249893056323

[screen.rows."halfselect_held1@ss"]
worst = 799.5696732784744
misses = 0
mean = 799.7198191117708
sigma = 0.06014306462367683

[screen.rows."halfselect_duty@ss"]
worst = 0.9971072133630514
misses = 0
mean = 0.9977592698996887
sigma = 0.0003602839937031686
edge = 0.9966784179185791

[screen.rows."write_read_16x2@ss"]
worst = 420.41506814803756
misses = 0
mean = 420.645112066448
sigma = 0.11694213059093166
read0_ns_mean = 2.9257463634123764
read0_ns_sigma = 1.0931576651953225
edge = 6.2052193589983435

[violations]
hold_snm0 = -3.275996276823029
hold_snm1 = -0.5414856912324314
read_held0 = -7.999971391952183
read_held1 = -7.975300139603982
write_t0 = -0.9910533596561416
write_t1 = -0.984881124317032
halfselect_held1 = -7.975300140251787
halfselect_duty = -0.5832074088454242
write_read_16x2 = -2.9679236473944144

[nominal]

[nominal.tt]
write0_ns = 0.2790510930286292
write0_margin_mv = 421.43173823735526
write0_held_mv = 799.9997772883625
write1_ns = 0.6306121099569566
write1_margin_mv = 427.5351548203672
write1_held_mv = 799.8656028597836
margin_mv = 421.43173823735526
read0_ns = 1.6865706634928301
read_held0_mv = 799.9997773025949
read_q0_mv = 75.3704485011643
read_held1_mv = 799.8656023698876
read_q1_mv = 799.9994872920552
halfselect_qb_mv = 79.85240767323508
halfselect_duty_max = 0.997993927448988
halfselect_held1_mv = 799.865602723452
snm0_mv = 497.7314098886916
snm1_mv = 194.67453561293567
leak_q1_pa = 0.34959622002839197
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 11.330578396233046

[nominal.ss]
write0_ns = 0.39516939210421853
write0_margin_mv = 420.65226884735745
write0_held_mv = 799.999769798473
write1_ns = 0.7195026727333413
write1_margin_mv = 427.0276034891506
write1_held_mv = 799.7233687113801
margin_mv = 420.65226884735745
read0_ns = 2.4764935376814066
read_held0_mv = 799.9997698123213
read_q0_mv = 63.69127578163117
read_held1_mv = 799.72336820659
read_q1_mv = 799.9995685688214
halfselect_qb_mv = 79.50207056485014
halfselect_duty_max = 0.9977263603359461
halfselect_held1_mv = 799.723368526959
snm0_mv = 470.63676614416136
snm1_mv = 200.2566611718374
leak_q1_pa = 0.12175828921490162
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 18.471060379282555

[nominal.ff]
write0_ns = 0.20021004495554173
write0_margin_mv = 420.4179875514918
write0_held_mv = 799.9997665148
write1_ns = 0.5763517308100461
write1_margin_mv = 411.3478061523222
write1_held_mv = 799.8130266201896
margin_mv = 411.3478061523222
read0_ns = 1.3009233911146225
read_held0_mv = 799.9997665307484
read_q0_mv = 84.50550409386842
read_held1_mv = 799.8130260724736
read_q1_mv = 799.9993500727315
halfselect_qb_mv = 80.88928247173088
halfselect_duty_max = 0.996872398070991
halfselect_held1_mv = 799.8130264961837
snm0_mv = 520.8219881076395
snm1_mv = 181.8222048424994
leak_q1_pa = 1.005033729850613
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.163020186441372

[nominal.sf]
write0_ns = 0.17631640152884032
write0_margin_mv = 420.24385279816426
write0_held_mv = 799.9971391303293
write1_ns = 0.5617961934850655
write1_margin_mv = 426.6962873217193
write1_held_mv = 799.961045041666
margin_mv = 420.24385279816426
read0_ns = 1.2781132275708842
read_held0_mv = 799.9971391952183
read_q0_mv = 38.97669471061561
read_held1_mv = 799.9610386908881
read_q1_mv = 799.9910479631889
halfselect_qb_mv = 79.86354481369592
halfselect_duty_max = 0.9933872809633613
halfselect_held1_mv = 799.9610458654342
snm0_mv = 387.5996276823029
snm1_mv = 153.3107514353668
leak_q1_pa = 1.5455601208580472
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.8660843732363768

[nominal.fs]
write0_ns = 0.44733201719292026
write0_margin_mv = 418.53106732560144
write0_held_mv = 799.9999826079585
write1_ns = 0.7559437841483998
write1_margin_mv = 396.79236473944144
write1_held_mv = 797.5300134327484
margin_mv = 396.79236473944144
read0_ns = 2.479764868789232
read_held0_mv = 799.9999826085898
read_q0_mv = 66.04500561954393
read_held1_mv = 797.5300139603983
read_q1_mv = 799.9999656409127
halfselect_qb_mv = 95.18997296633087
halfselect_duty_max = 0.9702207408845425
halfselect_held1_mv = 797.5300140251787
snm0_mv = 501.7893120634085
snm1_mv = 114.14856912324313
leak_q1_pa = 0.0914450806743794
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.3919089712803051

[fault_snm1_mv]
tt = 151.55156559904046
ss = 174.1781150468172
ff = 116.25320485539596
sf = 149.98759254457008
fs = 26.660726566017804
