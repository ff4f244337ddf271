# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 66
batch = 4
seed = 1
tier = 2
area_um2 = 6.923000000000001
width_nm = 6020
height_nm = 1150
deck = 0
place = 2
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 310
l3 = 275
l4 = 190
l5 = 200
w3 = 950
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.61931919930595
misses = 0
mean = 459.36789541983416
sigma = 9.359877752487117

[screen.rows."hold_snm1@ss"]
worst = 208.02422905112462
misses = 0
mean = 229.79838553782326
sigma = 8.763674069763617

[screen.rows."read_held0@ss"]
worst = 799.9996470215485
misses = 0
mean = 799.9997993874437
sigma = 6.0964547058846805e-05

[screen.rows."read_held1@ss"]
worst = 799.1413383763601
misses = 0
mean = 799.4556939653032
sigma = 0.14824736361210797

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.76753238922895
sigma = 19.858589459970112

[screen.rows."write_t1@ss"]
worst = 0.8462072567489543
misses = 0
mean = 0.7739044853205375
sigma = 0.03699852970427257

[screen.rows."halfselect_held1@ss"]
worst = 799.1413384366427
misses = 0
mean = 799.455693976983
sigma = 0.14824733833744408

[screen.rows."halfselect_duty@ss"]
worst = 0.9976263139396906
misses = 0
mean = 0.9989444214928275
sigma = 0.0005015262723769154
edge = 0.9974398426756967

[screen.rows."write_read_16x2@ss"]
worst = 31.63261257944666
misses = 1
mean = 396.44006533640214
sigma = 84.5090175827068

[violations]
hold_snm0 = -3.085394552002597
hold_snm1 = -0.5654360650789427
read_held0 = -7.999956424604785
read_held1 = -7.96956153724992
write_t0 = -0.9812994194745694
write_t1 = -0.9826592304181235
halfselect_held1 = -7.969561537294111
halfselect_duty = -0.6319273979812856
write_read_16x2 = -2.973203741964628

[nominal]

[nominal.tt]
write0_ns = 0.5018471704604224
write0_margin_mv = 421.4262704461799
write0_held_mv = 799.9997266777225
write1_ns = 0.6448520784146865
write1_margin_mv = 427.5907696529205
write1_held_mv = 799.8225376847628
margin_mv = 421.4262704461799
read0_ns = 3.6072805230884484
read_held0_mv = 799.9997266863396
read_q0_mv = 51.79404472832111
read_held1_mv = 799.8225375672631
read_q1_mv = 799.9999740075652
halfselect_qb_mv = 91.84157890440042
halfselect_duty_max = 0.9989744750782847
halfselect_held1_mv = 799.8225375892763
snm0_mv = 466.921791805631
snm1_mv = 226.19855508875202
leak_q1_pa = 0.026999453020537523
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8750527085148849

[nominal.ss]
write0_ns = 0.6945993556903378
write0_margin_mv = 419.56866331798216
write0_held_mv = 799.9997872608994
write1_ns = 0.7578407911454406
write1_margin_mv = 426.9313863023144
write1_held_mv = 799.533707052687
margin_mv = 419.56866331798216
read0_ns = 6.768295226715878
read_held0_mv = 799.999787269169
read_q0_mv = 50.61404305138262
read_held1_mv = 799.5337069741571
read_q1_mv = 799.9999585852623
halfselect_qb_mv = 89.49125514403299
halfselect_duty_max = 0.9989165756851435
halfselect_held1_mv = 799.5337070086257
snm0_mv = 458.0862258469375
snm1_mv = 231.74749939515607
leak_q1_pa = 0.01793378813508273
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.7206039573019294

[nominal.ff]
write0_ns = 0.3712526937337408
write0_margin_mv = 421.6292619743065
write0_held_mv = 799.9996294599474
write1_ns = 0.5955734227621434
write1_margin_mv = 411.65987944136896
write1_held_mv = 799.8120358406879
margin_mv = 411.65987944136896
read0_ns = 2.5326046646791838
read_held0_mv = 799.9996294705043
read_q0_mv = 52.820200120519075
read_held1_mv = 799.8120358100589
read_q1_mv = 799.9999817099573
halfselect_qb_mv = 95.7368668696375
halfselect_duty_max = 0.9986126096919179
halfselect_held1_mv = 799.8120358262947
snm0_mv = 471.8281975732446
snm1_mv = 211.49362812338651
leak_q1_pa = 0.043614875813799754
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.13726453321564477

[nominal.sf]
write0_ns = 0.3113324246850393
write0_margin_mv = 421.5767263241461
write0_held_mv = 799.9956423323769
write1_ns = 0.5739065661939549
write1_margin_mv = 426.8964904168654
write1_held_mv = 799.9658122091068
margin_mv = 421.5767263241461
read0_ns = 2.5520410607569204
read_held0_mv = 799.9956424604785
read_q0_mv = 43.34145900632721
read_held1_mv = 799.9658119507417
read_q1_mv = 799.9993653844239
halfselect_qb_mv = 91.95493079736144
halfselect_duty_max = 0.997770419344306
halfselect_held1_mv = 799.9658126302899
snm0_mv = 368.5394552002597
snm1_mv = 199.04771182704266
leak_q1_pa = 0.14907606399328088
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27644642978852507

[nominal.fs]
write0_ns = 0.9350290262715291
write0_margin_mv = 414.83217000342523
write0_held_mv = 799.9999829785149
write1_ns = 0.8670384790938215
write1_margin_mv = 397.3203741964628
write1_held_mv = 796.9561543082891
margin_mv = 397.3203741964628
read0_ns = 8.088500012201493
read_held0_mv = 799.9999829788944
read_q0_mv = 52.143540742619955
read_held1_mv = 796.956153724992
read_q1_mv = 799.9999981401486
halfselect_qb_mv = 109.40727373681297
halfselect_duty_max = 0.9750927397981286
halfselect_held1_mv = 796.9561537294111
snm0_mv = 434.06092652154126
snm1_mv = 116.54360650789427
leak_q1_pa = 0.012483503813998098
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05350073415980521

[fault_snm1_mv]
tt = 124.93277857080882
ss = 159.18479398357607
ff = 83.5209516883523
sf = 187.1055691823256
fs = 4.2699394506898544e-07
