# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 264
batch = 16
seed = 1
tier = 2
area_um2 = 6.94375
width_nm = 5555
height_nm = 1250
deck = 1
place = 3
refused = "tier 3 screen: write_t0@ss: 2 of 24 copies miss; write_read_16x2@ss: 2 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 350
l3 = 215
l4 = 345
l5 = 195
w3 = 810
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 423.2372937740653
misses = 0
mean = 443.8985502577845
sigma = 9.111155953580905

[screen.rows."hold_snm1@ss"]
worst = 233.39685755215925
misses = 0
mean = 255.3443639430571
sigma = 9.014873564053966

[screen.rows."read_held0@ss"]
worst = 799.9994656356595
misses = 0
mean = 799.9996600281287
sigma = 9.313851128389382e-05

[screen.rows."read_held1@ss"]
worst = 799.6976835501595
misses = 0
mean = 799.7917675722367
sigma = 0.04487435286344578

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 2
mean = 8.747737098279325
sigma = 27.48941544119293

[screen.rows."write_t1@ss"]
worst = 0.7528718715672227
misses = 0
mean = 0.7198962257234568
sigma = 0.021823937473409886

[screen.rows."halfselect_held1@ss"]
worst = 799.6976835699702
misses = 0
mean = 799.7917675845599
sigma = 0.04487435309989401

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -97.21139992266443
misses = 2
mean = 372.4872506141431
sigma = 130.36885322605806

[violations]
hold_snm0 = -3.156042601733451
hold_snm1 = -0.6172974044225549
read_held0 = -7.999959863857008
read_held1 = -7.978011448482774
write_t0 = -0.9841082955292734
write_t1 = -0.9848066251285446
halfselect_held1 = -7.978011448489073
halfselect_duty = -0.6562177529036994
write_read_16x2 = -2.9841774051433507

[nominal]

[nominal.tt]
write0_ns = 0.4434005627662643
write0_margin_mv = 421.0399582951089
write0_held_mv = 799.999687740876
write1_ns = 0.633552618577724
write1_margin_mv = 424.2330467583959
write1_held_mv = 799.9048146375768
margin_mv = 421.0399582951089
read0_ns = 3.699159277064126
read_held0_mv = 799.9996877496694
read_q0_mv = 50.41987785547924
read_held1_mv = 799.9048146366198
read_q1_mv = 799.9999880641426
halfselect_qb_mv = 77.65175598335074
halfselect_duty_max = 0.9998371861875057
halfselect_held1_mv = 799.9048146436438
snm0_mv = 451.79818152183174
snm1_mv = 244.5194529714974
leak_q1_pa = 0.026812102885132028
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8689806876001461

[nominal.ss]
write0_ns = 0.6206288944458596
write0_margin_mv = 419.3236785350804
write0_held_mv = 799.999645646278
write1_ns = 0.7195196794812375
write1_margin_mv = 423.28635249290056
write1_held_mv = 799.8147239539236
margin_mv = 419.3236785350804
read0_ns = 7.1421512729584435
read_held0_mv = 799.9996456581578
read_q0_mv = 49.1809832632909
read_held1_mv = 799.8147239008382
read_q1_mv = 799.9999799849844
halfselect_qb_mv = 77.21142595978067
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.81472391056
snm0_mv = 443.7487150286495
snm1_mv = 256.9168140586217
leak_q1_pa = 0.017652762931974486
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.6772230991844252

[nominal.ff]
write0_ns = 0.329106837389995
write0_margin_mv = 421.14211948959576
write0_held_mv = 799.9996937236629
write1_ns = 0.5882108777655475
write1_margin_mv = 411.3841909010476
write1_held_mv = 799.8330564782251
margin_mv = 411.3841909010476
read0_ns = 2.6027746107600933
read_held0_mv = 799.999693731234
read_q0_mv = 51.50440690383038
read_held1_mv = 799.8330564687078
read_q1_mv = 799.9999919052788
halfselect_qb_mv = 78.56635178936156
halfselect_duty_max = 0.9989051213487983
halfselect_held1_mv = 799.8330564733296
snm0_mv = 447.67800379437136
snm1_mv = 214.2885792670645
leak_q1_pa = 0.04414372513361631
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.1389281668418251

[nominal.sf]
write0_ns = 0.26979414974811533
write0_margin_mv = 421.4605225951894
write0_held_mv = 799.995986302999
write1_ns = 0.5738408552150389
write1_margin_mv = 423.09684852236416
write1_held_mv = 799.9773242427749
margin_mv = 421.4605225951894
read0_ns = 2.884902237900093
read_held0_mv = 799.9959863857008
read_q0_mv = 38.005913254991725
read_held1_mv = 799.9773239232482
read_q1_mv = 799.9997173836687
halfselect_qb_mv = 77.78923584762488
halfselect_duty_max = 0.9995208373293281
halfselect_held1_mv = 799.9773241089248
snm0_mv = 375.6042601733451
snm1_mv = 223.49994560407572
leak_q1_pa = 0.14883667215359608
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2760038892137049

[nominal.fs]
write0_ns = 0.794585223536334
write0_margin_mv = 414.26614663882856
write0_held_mv = 799.9999749743874
write1_ns = 0.7596687435727745
write1_margin_mv = 398.4177405143351
write1_held_mv = 797.801144848275
margin_mv = 398.4177405143351
read0_ns = 8.14264343873441
read_held0_mv = 799.9999749749222
read_q0_mv = 52.388585544627105
read_held1_mv = 797.8011448482774
read_q1_mv = 799.9999991550054
halfselect_qb_mv = 90.76531403463434
halfselect_duty_max = 0.97752177529037
halfselect_held1_mv = 797.8011448489073
snm0_mv = 394.8479989833886
snm1_mv = 121.72974044225549
leak_q1_pa = 0.014575797166460625
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06246770626173262

[fault_snm1_mv]
tt = 177.80602210331034
ss = 212.97671805036097
ff = 133.23702763387732
sf = 216.21244143348127
fs = 38.728464855324084
