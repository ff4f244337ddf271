# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 87
batch = 5
seed = 1
tier = 2
area_um2 = 6.802600000000001
width_nm = 6020
height_nm = 1130
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 260
l3 = 275
l4 = 150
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
worst = 439.54750678811746
misses = 0
mean = 461.0952382217149
sigma = 10.743818216974894

[screen.rows."hold_snm1@ss"]
worst = 198.3455439520925
misses = 0
mean = 218.5478695474517
sigma = 7.122612001424216

[screen.rows."read_held0@ss"]
worst = 799.9995049427565
misses = 0
mean = 799.999730157537
sigma = 8.680532855740351e-05

[screen.rows."read_held1@ss"]
worst = 799.0342053873624
misses = 0
mean = 799.4077514395094
sigma = 0.17365060477950206

[screen.rows."write_t0@ss"]
worst = 0.9278761522296577
misses = 0
mean = 0.7263980284203875
sigma = 0.09836920444750227

[screen.rows."write_t1@ss"]
worst = 0.9110773550942497
misses = 0
mean = 0.8422145169098929
sigma = 0.045040160976496595

[screen.rows."halfselect_held1@ss"]
worst = 799.0342055783055
misses = 0
mean = 799.4077515668525
sigma = 0.17365059956606516

[screen.rows."halfselect_duty@ss"]
worst = 0.9964366694912314
misses = 0
mean = 0.9980852684238926
sigma = 0.0005410612266422547
edge = 0.9964620847439658

[screen.rows."write_read_16x2@ss"]
worst = 346.0801768693345
misses = 0
mean = 415.01875196098945
sigma = 14.687452946217663
read0_ns_mean = 8.505584547672944
read0_ns_sigma = 5.393686483902951
edge = 24.6866439993818

[violations]
hold_snm0 = -2.870783976376693
hold_snm1 = -0.5431181179063261
read_held0 = -7.9998874167091705
read_held1 = -7.967924554855113
write_t0 = -0.9798445354739848
write_t1 = -0.9817254276108355
halfselect_held1 = -7.967924555255832
halfselect_duty = -0.6268270099014039
write_read_16x2 = -2.9716372788787435

[nominal]

[nominal.tt]
write0_ns = 0.4993348486859226
write0_margin_mv = 419.93711406663573
write0_held_mv = 799.9993981009459
write1_ns = 0.647964902026871
write1_margin_mv = 427.7427078225595
write1_held_mv = 799.8595196122011
margin_mv = 419.93711406663573
read0_ns = 3.805658117490495
read_held0_mv = 799.9993981207535
read_q0_mv = 53.1911371373379
read_held1_mv = 799.8595194968306
read_q1_mv = 799.9999226799827
halfselect_qb_mv = 110.30619497036322
halfselect_duty_max = 0.9986487440764904
halfselect_held1_mv = 799.8595195900637
snm0_mv = 461.4333242169472
snm1_mv = 220.9669858652248
leak_q1_pa = 0.07369127009992926
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.388469539793652

[nominal.ss]
write0_ns = 0.704644034047595
write0_margin_mv = 418.04131810707526
write0_held_mv = 799.9997125600971
write1_ns = 0.8294225117824823
write1_margin_mv = 427.11185791695704
write1_held_mv = 799.5000533461707
margin_mv = 418.04131810707526
read0_ns = 6.155009231607465
read_held0_mv = 799.9997125694831
read_q0_mv = 49.14770811149841
read_held1_mv = 799.500052576971
read_q1_mv = 799.9998934817215
halfselect_qb_mv = 103.00842051543769
halfselect_duty_max = 0.998337765224278
halfselect_held1_mv = 799.5000526886263
snm0_mv = 458.90230139353304
snm1_mv = 220.23255344721233
leak_q1_pa = 0.04103423330292788
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 6.224901315789474

[nominal.ff]
write0_ns = 0.3554133061724354
write0_margin_mv = 420.22636268685665
write0_held_mv = 799.9981091309833
write1_ns = 0.5699395103816016
write1_margin_mv = 411.5665416509293
write1_held_mv = 799.8563820286047
margin_mv = 411.5665416509293
read0_ns = 2.7894017238684796
read_held0_mv = 799.9981091927975
read_q0_mv = 57.20392044983616
read_held1_mv = 799.8563819999948
read_q1_mv = 799.9999385074934
halfselect_qb_mv = 123.41566909950016
halfselect_duty_max = 0.9984925976023078
halfselect_held1_mv = 799.8563820870162
snm0_mv = 456.6884645492605
snm1_mv = 218.7205894715577
leak_q1_pa = 0.1364713463763989
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.42950432805304495

[nominal.sf]
write0_ns = 0.2859377271097099
write0_margin_mv = 420.369862120395
write0_held_mv = 799.9887411233876
write1_ns = 0.5613904194752877
write1_margin_mv = 427.1007374589446
write1_held_mv = 799.977046299495
margin_mv = 420.369862120395
read0_ns = 2.4572751957182675
read_held0_mv = 799.9887416709171
read_q0_mv = 57.030823940340674
read_held1_mv = 799.9770459571477
read_q1_mv = 799.9987844541876
halfselect_qb_mv = 110.72437340804899
halfselect_duty_max = 0.9948022151365876
halfselect_held1_mv = 799.9770477065131
snm0_mv = 347.0783976376693
snm1_mv = 194.38641744207237
leak_q1_pa = 0.28266343259086835
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5241732807158213

[nominal.fs]
write0_ns = 1.0077732263007633
write0_margin_mv = 413.3545788222995
write0_held_mv = 799.9999686122068
write1_ns = 0.9137286194582259
write1_margin_mv = 397.16372788787436
write1_held_mv = 796.7924566359957
margin_mv = 397.16372788787436
read0_ns = 7.56376205516213
read_held0_mv = 799.9999686127233
read_q0_mv = 41.79238193737998
read_held1_mv = 796.7924554855113
read_q1_mv = 799.9999936912062
halfselect_qb_mv = 126.95729076790346
halfselect_duty_max = 0.9745827009901404
halfselect_held1_mv = 796.7924555255833
snm0_mv = 457.9588322119775
snm1_mv = 114.31181179063262
leak_q1_pa = 0.027940323665820443
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.11974425217924652

[fault_snm1_mv]
tt = 130.8800168750149
ss = 133.80858645623815
ff = 124.22616347069507
sf = 185.00799441797938
fs = 2.415156257305079e-07
