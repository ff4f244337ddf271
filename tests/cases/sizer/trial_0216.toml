# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 216
batch = 13
seed = 1
tier = 2
area_um2 = 7.487500000000001
width_nm = 5990
height_nm = 1250
deck = 2
place = 0

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 185
l2 = 150
l3 = 285
l4 = 345
l5 = 200
w3 = 810
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 433.93938663432795
misses = 0
mean = 454.75627691951945
sigma = 10.014946709436424

[screen.rows."hold_snm1@ss"]
worst = 207.23175279146054
misses = 0
mean = 216.89495373472977
sigma = 5.688576344846036

[screen.rows."read_held0@ss"]
worst = 799.9994945597773
misses = 0
mean = 799.9996635133792
sigma = 7.478190464051175e-05

[screen.rows."read_held1@ss"]
worst = 799.6994543922831
misses = 0
mean = 799.7981016238092
sigma = 0.03992234270934069

[screen.rows."write_t0@ss"]
worst = 0.5887106185250612
misses = 0
mean = 0.4616592428502338
sigma = 0.0602237377642425

[screen.rows."write_t1@ss"]
worst = 0.746220239903451
misses = 0
mean = 0.7109376666196011
sigma = 0.0190944065011748

[screen.rows."halfselect_held1@ss"]
worst = 799.6994545536614
misses = 0
mean = 799.7981018102136
sigma = 0.03992234409639336

[screen.rows."halfselect_duty@ss"]
worst = 0.9982597045600414
misses = 0
mean = 0.998680450177441
sigma = 0.00022212717856750233
edge = 0.9980140686417385

[screen.rows."write_read_16x2@ss"]
worst = 413.69491469425026
misses = 0
mean = 413.93483476552007
sigma = 0.10871640133847753
read0_ns_mean = 4.644468180894726
read0_ns_sigma = 3.145238116793152
edge = 14.080182531274183

[violations]
hold_snm0 = -3.166699974954322
hold_snm1 = -0.7085086320982507
read_held0 = -7.999963820286201
read_held1 = -7.98075078624093
write_t0 = -0.9886150914093033
write_t1 = -0.9850160908923442
halfselect_held1 = -7.980750786436181
halfselect_duty = -0.6976472557932134
write_read_16x2 = -2.972886413036217

[nominal]

[nominal.tt]
write0_ns = 0.24740619028327338
write0_margin_mv = 414.8477061540943
write0_held_mv = 799.9996989183517
write1_ns = 0.6190683457030843
write1_margin_mv = 426.2065512983199
write1_held_mv = 799.8999668031739
margin_mv = 414.8477061540943
read0_ns = 1.6589942293800135
read_held0_mv = 799.9996989335525
read_q0_mv = 66.87613361162387
read_held1_mv = 799.8999662291595
read_q1_mv = 799.9994982661124
halfselect_qb_mv = 77.71048324240068
halfselect_duty_max = 0.9986907672137022
halfselect_held1_mv = 799.8999665184996
snm0_mv = 482.11983276263487
snm1_mv = 207.50492604611847
leak_q1_pa = 0.39400116684477965
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 12.770302158936682

[nominal.ss]
write0_ns = 0.4495577033963638
write0_margin_mv = 413.94348314381875
write0_held_mv = 799.9996829426441
write1_ns = 0.7110123328075417
write1_margin_mv = 425.56050539703807
write1_held_mv = 799.8002008532552
margin_mv = 413.94348314381875
read0_ns = 3.251890359857825
read_held0_mv = 799.9996829534314
read_q0_mv = 46.85220123666253
read_held1_mv = 799.8002005521208
read_q1_mv = 799.999713877832
halfselect_qb_mv = 77.42355537720712
halfselect_duty_max = 0.9986840765923262
halfselect_held1_mv = 799.8002007308324
snm0_mv = 456.3984863439479
snm1_mv = 216.96798925622872
leak_q1_pa = 0.09295551627621862
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 14.09789212354639

[nominal.ff]
write0_ns = 0.140676414939092
write0_margin_mv = 413.51431247193307
write0_held_mv = 799.9996771821516
write1_ns = 0.5582677661726478
write1_margin_mv = 411.31003384086296
write1_held_mv = 799.8413280975707
margin_mv = 411.31003384086296
read0_ns = 1.076081418246801
read_held0_mv = 799.9996772074508
read_q0_mv = 91.94773862421741
read_held1_mv = 799.8413271893047
read_q1_mv = 799.9990672087669
halfselect_qb_mv = 78.4703323500911
halfselect_duty_max = 0.9978777281939983
halfselect_held1_mv = 799.8413276832963
snm0_mv = 503.6269966901817
snm1_mv = 192.65141576245597
leak_q1_pa = 1.6807366358697589
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 5.289577602671906

[nominal.sf]
write0_ns = 0.11768587039235534
write0_margin_mv = 413.1311932272862
write0_held_mv = 799.9963819825821
write1_ns = 0.5472827569433036
write1_margin_mv = 425.1568616329896
write1_held_mv = 799.9631284677539
margin_mv = 413.1311932272862
read0_ns = 1.0694786912274878
read_held0_mv = 799.9963820286201
read_q0_mv = 29.16824945001799
read_held1_mv = 799.9631158443652
read_q1_mv = 799.9872195811967
halfselect_qb_mv = 77.81435692020425
halfselect_duty_max = 0.9942039782181382
halfselect_held1_mv = 799.9631244977235
snm0_mv = 376.6699974954322
snm1_mv = 155.5999928017955
leak_q1_pa = 2.526732656882567
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.685592805939503

[nominal.fs]
write0_ns = 0.5692454295348384
write0_margin_mv = 411.00781703558005
write0_held_mv = 799.9999750116822
write1_ns = 0.7491954553827895
write1_margin_mv = 397.2886413036217
write1_held_mv = 798.0750794837451
margin_mv = 397.2886413036217
read0_ns = 3.793461904602964
read_held0_mv = 799.9999750122337
read_q0_mv = 51.16812977666519
read_held1_mv = 798.075078624093
read_q1_mv = 799.9999772573395
halfselect_qb_mv = 86.76532209512348
halfselect_duty_max = 0.9816647255793214
halfselect_held1_mv = 798.0750786436181
snm0_mv = 469.86810126159116
snm1_mv = 130.85086320982506
leak_q1_pa = 0.07171210476961835
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.3073387545983192

[fault_snm1_mv]
tt = 167.54017009149032
ss = 190.44655423522883
ff = 135.28796329673887
sf = 152.20689587520008
fs = 47.64427138959133
