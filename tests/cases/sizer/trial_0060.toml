# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 60
batch = 3
seed = 1
tier = 2
area_um2 = 5.8812
width_nm = 5070
height_nm = 1160
deck = 3
place = 0
refused = "tier 3 screen: write_t0@ss: 3 of 24 copies miss; write_read_16x2@ss: 3 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 505
l1 = 200
l2 = 260
l3 = 340
l4 = 285
l5 = 195
w3 = 900
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 453.58290685955035
misses = 0
mean = 477.86955112354167
sigma = 11.242798466152697

[screen.rows."hold_snm1@ss"]
worst = 194.7297170072237
misses = 0
mean = 219.7016677109952
sigma = 11.332736429382528

[screen.rows."read_held0@ss"]
worst = 799.9996985469621
misses = 0
mean = 799.9998310051271
sigma = 5.490846397716682e-05

[screen.rows."read_held1@ss"]
worst = 799.1601586064958
misses = 0
mean = 799.477726748625
sigma = 0.14721883032274088

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 3
mean = 12.8028485755154
sigma = 32.894242166735424

[screen.rows."write_t1@ss"]
worst = 0.8448266679501302
misses = 0
mean = 0.7643070013749517
sigma = 0.03912527713600501

[screen.rows."halfselect_held1@ss"]
worst = 799.1601587244686
misses = 0
mean = 799.4777268199604
sigma = 0.1472188308198357

[screen.rows."halfselect_duty@ss"]
worst = 0.9931444237008691
misses = 0
mean = 0.9967049068848913
sigma = 0.0011507524647714166
edge = 0.9932526494905771

[screen.rows."write_read_16x2@ss"]
worst = -230.61201141967956
misses = 3
mean = 338.70737099292296
sigma = 184.42276656478623

[violations]
hold_snm0 = -3.3144974827442746
hold_snm1 = -0.23617904299038556
read_held0 = -7.999972308216955
read_held1 = -7.953658563688419
write_t0 = -0.9837434345381708
write_t1 = -0.983223384306653
halfselect_held1 = -7.95365857918629
halfselect_duty = -0.10372047027945475
write_read_16x2 = -2.962621279408097

[nominal]

[nominal.tt]
write0_ns = 0.40547289066011594
write0_margin_mv = 417.4731743358107
write0_held_mv = 799.9998298396405
write1_ns = 0.6478586995855835
write1_margin_mv = 425.7709737966324
write1_held_mv = 799.8056082201176
margin_mv = 417.4731743358107
read0_ns = 3.470514384136564
read_held0_mv = 799.9998298470019
read_q0_mv = 61.75528389061008
read_held1_mv = 799.8056079675318
read_q1_mv = 799.9998780799932
halfselect_qb_mv = 79.77226612558741
halfselect_duty_max = 0.9978434713557363
halfselect_held1_mv = 799.805608051758
snm0_mv = 499.6966778261234
snm1_mv = 204.12140252165625
leak_q1_pa = 0.06043752946002496
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.9587813060403287

[nominal.ss]
write0_ns = 0.6065296781619036
write0_margin_mv = 415.9544474957975
write0_held_mv = 799.9998222520609
write1_ns = 0.7562760773036956
write1_margin_mv = 425.24004399717717
write1_held_mv = 799.555689753698
margin_mv = 415.9544474957975
read0_ns = 9.675742913585367
read_held0_mv = 799.9998222594475
read_q0_mv = 56.38968593588695
read_held1_mv = 799.555689600357
read_q1_mv = 799.9999265791777
halfselect_qb_mv = 79.8624701670645
halfselect_duty_max = 0.997084547765553
halfselect_held1_mv = 799.5556896430741
snm0_mv = 477.1327613368542
snm1_mv = 222.070855085235
leak_q1_pa = 0.01745237629298265
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.646832403929285

[nominal.ff]
write0_ns = 0.2645849545773178
write0_margin_mv = 417.0325704537934
write0_held_mv = 799.9998184250632
write1_ns = 0.5919532600738506
write1_margin_mv = 410.16734321690575
write1_held_mv = 799.7614927876277
margin_mv = 410.16734321690575
read0_ns = 2.255432581262582
read_held0_mv = 799.9998184322624
read_q0_mv = 66.98846411758774
read_held1_mv = 799.761492554196
read_q1_mv = 799.9997069536341
halfselect_qb_mv = 80.9934487599439
halfselect_duty_max = 0.9959490736946464
halfselect_held1_mv = 799.7614927423583
snm0_mv = 517.8168750508578
snm1_mv = 177.77126421274596
leak_q1_pa = 0.30772063337955674
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.9684566079972443

[nominal.sf]
write0_ns = 0.22634082179868997
write0_margin_mv = 417.1689338644591
write0_held_mv = 799.9972307283172
write1_ns = 0.5763461552509028
write1_margin_mv = 424.7418251426065
write1_held_mv = 799.9564072938173
margin_mv = 417.1689338644591
read0_ns = 2.8410027427251805
read_held0_mv = 799.9972308216954
read_q0_mv = 48.819766223396826
read_held1_mv = 799.9564052306066
read_q1_mv = 799.9960156848634
halfselect_qb_mv = 79.41441139505662
halfselect_duty_max = 0.9960271250456572
halfselect_held1_mv = 799.9564083784915
snm0_mv = 391.44974827442746
snm1_mv = 168.75912687788244
leak_q1_pa = 0.491737050611174
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9118810335876034

[nominal.fs]
write0_ns = 0.8128282730914602
write0_margin_mv = 409.5267596112567
write0_held_mv = 799.9999885899041
write1_ns = 0.8388307846673513
write1_margin_mv = 396.2621279408097
write1_held_mv = 795.3658590143226
margin_mv = 396.2621279408097
read0_ns = 8.986582556509106
read_held0_mv = 799.9999885901487
read_q0_mv = 56.42290419744761
read_held1_mv = 795.365856368842
read_q1_mv = 799.9999942277693
halfselect_qb_mv = 182.95218800648314
halfselect_duty_max = 0.9222720470279455
halfselect_held1_mv = 795.365857918629
snm0_mv = 461.67090298172957
snm1_mv = 83.61790429903856
leak_q1_pa = 0.01852270343544952
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07938301995868215

[fault_snm1_mv]
tt = 175.2497845377916
ss = 202.43781538682015
ff = 140.27941917914706
sf = 167.28210498942803
fs = 28.335439308799895
