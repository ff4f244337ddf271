# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 58
batch = 3
seed = 1
tier = 2
area_um2 = 6.7732
width_nm = 5740
height_nm = 1180
deck = 2
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 305
l2 = 310
l3 = 275
l4 = 285
l5 = 195
w3 = 470
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.5478211371508
misses = 0
mean = 466.26237065761336
sigma = 9.715780647514096

[screen.rows."hold_snm1@ss"]
worst = 206.61986145315905
misses = 0
mean = 217.52032731097069
sigma = 5.9434945901085925

[screen.rows."read_held0@ss"]
worst = 799.9996476189438
misses = 0
mean = 799.999762988108
sigma = 5.4128683841571674e-05

[screen.rows."read_held1@ss"]
worst = 799.5545420686325
misses = 0
mean = 799.711247039389
sigma = 0.06267903269446834

[screen.rows."write_t0@ss"]
worst = 0.3989671752999051
misses = 0
mean = 0.3658155969402257
sigma = 0.01885600289240019

[screen.rows."write_t1@ss"]
worst = 0.7391144344222909
misses = 0
mean = 0.69730810750338
sigma = 0.01838834683882167

[screen.rows."halfselect_held1@ss"]
worst = 799.5545422271915
misses = 0
mean = 799.7112472284523
sigma = 0.06267903410857464

[screen.rows."halfselect_duty@ss"]
worst = 0.9982781941071153
misses = 0
mean = 0.998770379073297
sigma = 0.00025113741730648295
edge = 0.9980169668213775

[screen.rows."write_read_16x2@ss"]
worst = 418.78791565107616
misses = 0
mean = 419.0173865374583
sigma = 0.1097015042057791
read0_ns_mean = 2.4195183803698477
read0_ns_sigma = 0.5624471210230712
edge = 4.1068597434390615

[violations]
hold_snm0 = -3.274858345724697
hold_snm1 = -0.5500399581115818
read_held0 = -7.999972036551844
read_held1 = -7.97483745138928
write_t0 = -0.9917197756385199
write_t1 = -0.9852318563892833
halfselect_held1 = -7.974837451778801
halfselect_duty = -0.6018333294838663
write_read_16x2 = -2.9696896846519816

[nominal]

[nominal.tt]
write0_ns = 0.25079644150161506
write0_margin_mv = 419.7367273990786
write0_held_mv = 799.999783283123
write1_ns = 0.6207937375534129
write1_margin_mv = 425.2544930424322
write1_held_mv = 799.8623876928838
margin_mv = 419.7367273990786
read0_ns = 1.6494636414312964
read_held0_mv = 799.9997832969464
read_q0_mv = 75.07028472045748
read_held1_mv = 799.8623872785167
read_q1_mv = 799.9996137269103
halfselect_qb_mv = 79.84692728176253
halfselect_duty_max = 0.9987455001100898
halfselect_held1_mv = 799.8623875054964
snm0_mv = 490.53960481367847
snm1_mv = 209.54946981308112
leak_q1_pa = 0.3435264225859491
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 11.13385339799002

[nominal.ss]
write0_ns = 0.3641594195177795
write0_margin_mv = 419.0393688486286
write0_held_mv = 799.9997769053087
write1_ns = 0.696461920360008
write1_margin_mv = 424.594313229324
write1_held_mv = 799.7149998022436
margin_mv = 419.0393688486286
read0_ns = 2.200953578396124
read_held0_mv = 799.9997769176167
read_q0_mv = 60.89008975079869
read_held1_mv = 799.7149994984422
read_q1_mv = 799.9997080770218
halfselect_qb_mv = 79.52436594202905
halfselect_duty_max = 0.9987831255421042
halfselect_held1_mv = 799.714999680604
snm0_mv = 467.8178541390372
snm1_mv = 217.597809168393
leak_q1_pa = 0.11865963940593804
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 18.000986858336486

[nominal.ff]
write0_ns = 0.17370839668880933
write0_margin_mv = 418.66447097997843
write0_held_mv = 799.9997718438133
write1_ns = 0.5668355875424709
write1_margin_mv = 410.64306395288554
write1_held_mv = 799.8110735266567
margin_mv = 410.64306395288554
read0_ns = 1.2684688854247668
read_held0_mv = 799.999771859856
read_q0_mv = 85.51569004020278
read_held1_mv = 799.8110730287766
read_q1_mv = 799.9994569169754
halfselect_qb_mv = 80.88538269574347
halfselect_duty_max = 0.9976641871035099
halfselect_held1_mv = 799.8110733416445
snm0_mv = 507.5469750756154
snm1_mv = 191.71026509423402
leak_q1_pa = 0.9959752206994965
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 3.1345274877886076

[nominal.sf]
write0_ns = 0.1490043966224448
write0_margin_mv = 418.63620051452943
write0_held_mv = 799.997203604741
write1_ns = 0.550818900504666
write1_margin_mv = 424.2256169031823
write1_held_mv = 799.9621704086452
margin_mv = 418.63620051452943
read0_ns = 1.0954575939688453
read_held0_mv = 799.9972036551844
read_q0_mv = 34.81498957514703
read_held1_mv = 799.9621647095724
read_q1_mv = 799.9928415146005
halfselect_qb_mv = 79.8458464108071
halfselect_duty_max = 0.995968664996326
halfselect_held1_mv = 799.9621695363851
snm0_mv = 387.4858345724697
snm1_mv = 167.09602354097092
leak_q1_pa = 1.5347113770797227
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.845966479022699

[nominal.fs]
write0_ns = 0.414011218074009
write0_margin_mv = 416.60028374946853
write0_held_mv = 799.9999831947418
write1_ns = 0.7384071805358303
write1_margin_mv = 396.96896846519815
write1_held_mv = 797.4837449915581
margin_mv = 396.96896846519815
read0_ns = 2.47397626584889
read_held0_mv = 799.9999831953796
read_q0_mv = 64.96960026760013
read_held1_mv = 797.4837451389279
read_q1_mv = 799.9999756675013
halfselect_qb_mv = 95.91017888636944
halfselect_duty_max = 0.9720833329483867
halfselect_held1_mv = 797.4837451778801
snm0_mv = 468.2611514747587
snm1_mv = 115.00399581115818
leak_q1_pa = 0.08922506830599808
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.38239459656374764

[fault_snm1_mv]
tt = 158.339800791061
ss = 185.34175435894193
ff = 119.82608221900443
sf = 163.22766026606354
fs = 28.97394937756069
