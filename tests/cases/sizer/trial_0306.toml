# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 306
batch = 19
seed = 1
tier = 2
area_um2 = 5.910299999999999
width_nm = 5970
height_nm = 990
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 205
l3 = 200
l4 = 160
l5 = 200
w3 = 1025
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 422.74168983771557
misses = 0
mean = 440.75159914156626
sigma = 8.794312014522

[screen.rows."hold_snm1@ss"]
worst = 217.5603893933167
misses = 0
mean = 244.55347408612394
sigma = 9.5960638070335

[screen.rows."read_held0@ss"]
worst = 799.9995473229658
misses = 0
mean = 799.9997498652522
sigma = 7.996715421830191e-05

[screen.rows."read_held1@ss"]
worst = 799.0407868573487
misses = 0
mean = 799.4064959391885
sigma = 0.17014397442173887

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.804973173333086
sigma = 19.850887150420135

[screen.rows."write_t1@ss"]
worst = 0.8847997644076457
misses = 0
mean = 0.8042000073136979
sigma = 0.04589745979579768

[screen.rows."halfselect_held1@ss"]
worst = 799.04078687879
misses = 0
mean = 799.4064959521656
sigma = 0.17014397417499932

[screen.rows."halfselect_duty@ss"]
worst = 0.9993421044200659
misses = 0
mean = 0.999940192210488
sigma = 0.0001744808822203633
edge = 0.999416749563827

[screen.rows."write_read_16x2@ss"]
worst = 11.401206947787513
misses = 1
mean = 392.3176037231395
sigma = 89.08950366336728

[violations]
hold_snm0 = -2.899039904824422
hold_snm1 = -0.5649696857580158
read_held0 = -7.999918151944845
read_held1 = -7.966256138711668
write_t0 = -0.9781044870517923
write_t1 = -0.982160055230135
halfselect_held1 = -7.9662561387364645
halfselect_duty = -0.6480405451208349
write_read_16x2 = -2.9602885272211226

[nominal]

[nominal.tt]
write0_ns = 0.4848304582019871
write0_margin_mv = 418.626880402103
write0_held_mv = 799.999551887963
write1_ns = 0.6400081522471197
write1_margin_mv = 428.5754380890603
write1_held_mv = 799.8416024393524
margin_mv = 418.626880402103
read0_ns = 3.4235571049628106
read_held0_mv = 799.9995519020509
read_q0_mv = 52.28979367420928
read_held1_mv = 799.8416024253409
read_q1_mv = 799.9999918938963
halfselect_qb_mv = 103.32813899910413
halfselect_duty_max = 0.9996529277414083
halfselect_held1_mv = 799.841602432093
snm0_mv = 435.1081227201508
snm1_mv = 242.50829464005272
leak_q1_pa = 0.026944230491938347
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.873262945470982

[nominal.ss]
write0_ns = 0.717327733783641
write0_margin_mv = 416.80643907586574
write0_held_mv = 799.9997344503836
write1_ns = 0.7845855037663085
write1_margin_mv = 428.147107114613
write1_held_mv = 799.4966492377122
margin_mv = 416.80643907586574
read0_ns = 6.582808047317698
read_held0_mv = 799.9997344595628
read_q0_mv = 48.24447795431803
read_held1_mv = 799.4966490201261
read_q1_mv = 799.9999868777048
halfselect_qb_mv = 98.387062937063
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.4966490302251
snm0_mv = 440.1593454980634
snm1_mv = 247.37142137214667
leak_q1_pa = 0.017880627413478286
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.711825682593021

[nominal.ff]
write0_ns = 0.3342502438238206
write0_margin_mv = 418.75954512639834
write0_held_mv = 799.9990057475254
write1_ns = 0.574520917190938
write1_margin_mv = 410.7501873374945
write1_held_mv = 799.8430033229971
margin_mv = 410.7501873374945
read0_ns = 2.3030421696601877
read_held0_mv = 799.9990057793675
read_q0_mv = 56.97490612223408
read_held1_mv = 799.8430033199252
read_q1_mv = 799.9999942797508
halfselect_qb_mv = 111.95933239882292
halfselect_duty_max = 0.9993907539173961
halfselect_held1_mv = 799.843003326208
snm0_mv = 425.3810706577669
snm1_mv = 231.57197208823723
leak_q1_pa = 0.04370942587062627
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13756205377349887

[nominal.sf]
write0_ns = 0.25721177990148725
write0_margin_mv = 418.4987819375135
write0_held_mv = 799.9918149446095
write1_ns = 0.5582650961617901
write1_margin_mv = 428.2991552160863
write1_held_mv = 799.9737487536386
margin_mv = 418.4987819375135
read0_ns = 2.315796434086593
read_held0_mv = 799.9918151944845
read_q0_mv = 44.78781208007188
read_held1_mv = 799.973748657164
read_q1_mv = 799.9998214138687
halfselect_qb_mv = 103.67752154331487
halfselect_duty_max = 0.9990098644047976
halfselect_held1_mv = 799.9737488588229
snm0_mv = 349.9039904824422
snm1_mv = 234.35626152953526
leak_q1_pa = 0.14897529534062182
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27625956454996164

[nominal.fs]
write0_ns = 1.0947756474103905
write0_margin_mv = 411.79940448360713
write0_held_mv = 799.9999756666591
write1_ns = 0.8919972384932464
write1_margin_mv = 396.0288527221123
write1_held_mv = 796.625613880522
margin_mv = 396.0288527221123
read0_ns = 8.426859754464786
read_held0_mv = 799.9999756670968
read_q0_mv = 46.306208130798005
read_held1_mv = 796.6256138711668
read_q1_mv = 799.9999993784375
halfselect_qb_mv = 122.91186161449762
halfselect_duty_max = 0.9767040545120835
halfselect_held1_mv = 796.6256138736464
snm0_mv = 382.98391422789365
snm1_mv = 116.49696857580157
leak_q1_pa = 0.01320491452594138
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05659249455775011

[fault_snm1_mv]
tt = 133.01082690243067
ss = 141.14241010923843
ff = 123.06929858622553
sf = 216.56015670650677
fs = 2.391769730132984e-07
