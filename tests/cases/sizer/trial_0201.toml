# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 201
batch = 12
seed = 1
tier = 2
area_um2 = 5.8764
width_nm = 4980
height_nm = 1180
deck = 2
place = 0
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 655
l1 = 185
l2 = 325
l3 = 290
l4 = 255
l5 = 195
w3 = 445
w5 = 775

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 441.66117612531866
misses = 0
mean = 463.241542020438
sigma = 9.84410338962124

[screen.rows."hold_snm1@ss"]
worst = 209.53886630870642
misses = 0
mean = 235.00093172673718
sigma = 10.044110497579531

[screen.rows."read_held0@ss"]
worst = 799.9996695219177
misses = 0
mean = 799.9998069916577
sigma = 5.9270073952352244e-05

[screen.rows."read_held1@ss"]
worst = 799.2999478803739
misses = 0
mean = 799.5502963483764
sigma = 0.11722131053770021

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.64556137228401
sigma = 19.884484331410707

[screen.rows."write_t1@ss"]
worst = 0.7542137454046554
misses = 0
mean = 0.7134583049834576
sigma = 0.02484288954948877

[screen.rows."halfselect_held1@ss"]
worst = 799.2999479536603
misses = 0
mean = 799.5502963937328
sigma = 0.11722130927318353

[screen.rows."halfselect_duty@ss"]
worst = 0.9989235736429691
misses = 0
mean = 0.9997684770884613
sigma = 0.0003511603949703408
edge = 0.9987149959035503

[screen.rows."write_read_16x2@ss"]
worst = -50.19826633873403
misses = 1
mean = 383.70079981338705
sigma = 107.18109801171761

[violations]
hold_snm0 = -3.2770973272052033
hold_snm1 = -0.32222600912709126
read_held0 = -7.999970442720475
read_held1 = -7.959113689713389
write_t0 = -0.9853770249527607
write_t1 = -0.9848214602140777
halfselect_held1 = -7.95911369003063
halfselect_duty = -0.3197755077332254
write_read_16x2 = -2.978285622569079

[nominal]

[nominal.tt]
write0_ns = 0.4091643461874561
write0_margin_mv = 419.1888096434499
write0_held_mv = 799.9998121346079
write1_ns = 0.6255951987399158
write1_margin_mv = 422.3646472467272
write1_held_mv = 799.8182169617131
margin_mv = 419.1888096434499
read0_ns = 3.5055968345652246
read_held0_mv = 799.9998121404592
read_q0_mv = 52.4874677054289
read_held1_mv = 799.8182168998653
read_q1_mv = 799.9999539892802
halfselect_qb_mv = 81.5522367090031
halfselect_duty_max = 0.9992245649918914
halfselect_held1_mv = 799.8182169274478
snm0_mv = 474.261724805573
snm1_mv = 221.55745907020247
leak_q1_pa = 0.04103112977420914
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.3298382704336216

[nominal.ss]
write0_ns = 0.5772200414647841
write0_margin_mv = 417.6594525611038
write0_held_mv = 799.9997971807246
write1_ns = 0.7089319613875062
write1_margin_mv = 421.4574032364877
write1_held_mv = 799.6116983121278
margin_mv = 417.6594525611038
read0_ns = 5.784677095380289
read_held0_mv = 799.999797187745
read_q0_mv = 50.77708077214194
read_held1_mv = 799.6116979259405
read_q1_mv = 799.9999376964092
halfselect_qb_mv = 81.03914637339624
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6116979629794
snm0_mv = 463.0346748487606
snm1_mv = 237.2109297483845
leak_q1_pa = 0.025755154844757377
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.906034185082873

[nominal.ff]
write0_ns = 0.29213021196641087
write0_margin_mv = 419.01878077379945
write0_held_mv = 799.999807453185
write1_ns = 0.5828467978194425
write1_margin_mv = 410.15276848953107
write1_held_mv = 799.7643629381896
margin_mv = 410.15276848953107
read0_ns = 2.4562033073861897
read_held0_mv = 799.9998074582802
read_q0_mv = 53.92682596918369
read_held1_mv = 799.7643629104721
read_q1_mv = 799.9999620359603
halfselect_qb_mv = 83.2921466643742
halfselect_duty_max = 0.997575530782342
halfselect_held1_mv = 799.7643629340469
snm0_mv = 476.2676659317995
snm1_mv = 191.43427445782837
leak_q1_pa = 0.0704815302258674
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.22182035338259662

[nominal.sf]
write0_ns = 0.2414970539342569
write0_margin_mv = 419.492444425397
write0_held_mv = 799.9970442204743
write1_ns = 0.5627762934201002
write1_margin_mv = 421.1404716122302
write1_held_mv = 799.9615192911906
margin_mv = 419.492444425397
read0_ns = 2.1797070520080553
read_held0_mv = 799.9970442720474
read_q0_mv = 35.09223287906985
read_held1_mv = 799.9615183840467
read_q1_mv = 799.9986868104622
halfselect_qb_mv = 81.4601309900941
halfselect_duty_max = 0.9985224232077599
halfselect_held1_mv = 799.9615193118527
snm0_mv = 387.7097327205203
snm1_mv = 197.26949126350027
leak_q1_pa = 0.26226735355943526
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.4863481876262747

[nominal.fs]
write0_ns = 0.7311487523619675
write0_margin_mv = 411.92092487517846
write0_held_mv = 799.9999872988053
write1_ns = 0.7589269892961141
write1_margin_mv = 397.8285622569079
write1_held_mv = 795.9113648361166
margin_mv = 397.8285622569079
read0_ns = 8.084361508162274
read_held0_mv = 799.999987299058
read_q0_mv = 53.7970151659898
read_held1_mv = 795.9113689713389
read_q1_mv = 799.9999973772055
halfselect_qb_mv = 135.4074074074075
halfselect_duty_max = 0.9438775507733226
halfselect_held1_mv = 795.911369003063
snm0_mv = 414.74005564174615
snm1_mv = 92.22260091270913
leak_q1_pa = 0.016808548910368648
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07203691071840128

[fault_snm1_mv]
tt = 163.70200220151688
ss = 200.5034362434842
ff = 116.3922131943298
sf = 192.65866529083357
fs = 15.278786144744176
