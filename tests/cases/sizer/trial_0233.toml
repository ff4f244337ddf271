# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 233
batch = 14
seed = 1
tier = 2
area_um2 = 6.6758
width_nm = 5755
height_nm = 1160
deck = 2
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 285
l2 = 310
l3 = 215
l4 = 255
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 444.3745340218266
misses = 0
mean = 462.9635991141317
sigma = 8.151092628629794

[screen.rows."hold_snm1@ss"]
worst = 213.9137408760764
misses = 0
mean = 236.34740073851106
sigma = 7.856238391416707

[screen.rows."read_held0@ss"]
worst = 799.9997084380324
misses = 0
mean = 799.9998256676607
sigma = 4.9925751782892856e-05

[screen.rows."read_held1@ss"]
worst = 799.3622289839074
misses = 0
mean = 799.5822830369368
sigma = 0.1033740016560095

[screen.rows."write_t0@ss"]
worst = 0.8074272775942859
misses = 0
mean = 0.658900314602803
sigma = 0.06865424736076312

[screen.rows."write_t1@ss"]
worst = 0.8107712530065498
misses = 0
mean = 0.7582809444419496
sigma = 0.02487688850436428

[screen.rows."halfselect_held1@ss"]
worst = 799.3622290299114
misses = 0
mean = 799.5822830673983
sigma = 0.10337400058756821

[screen.rows."halfselect_duty@ss"]
worst = 0.9988183155655861
misses = 0
mean = 0.9997598389939716
sigma = 0.0002863353775817817
edge = 0.9989008328612262

[screen.rows."write_read_16x2@ss"]
worst = 416.049567883521
misses = 0
mean = 418.8676451219601
sigma = 0.6857915757959212
read0_ns_mean = 7.100451344212364
read0_ns_sigma = 3.98775602137882
edge = 19.063719408348824

[violations]
hold_snm0 = -3.3011212654809277
hold_snm1 = -0.4244648695673739
read_held0 = -7.999974716842539
read_held1 = -7.96579256314357
write_t0 = -0.9826636727112843
write_t1 = -0.9832515825881646
halfselect_held1 = -7.96579256324526
halfselect_duty = -0.4833965068161483
write_read_16x2 = -2.9763023947810114

[nominal]

[nominal.tt]
write0_ns = 0.46659503258392654
write0_margin_mv = 420.88497965624185
write0_held_mv = 799.9998199925418
write1_ns = 0.650483678236796
write1_margin_mv = 426.04569919915645
write1_held_mv = 799.8246973549492
margin_mv = 420.88497965624185
read0_ns = 3.6749054674519357
read_held0_mv = 799.9998199982659
read_q0_mv = 53.79206553459846
read_held1_mv = 799.824697339002
read_q1_mv = 799.9999681715178
halfselect_qb_mv = 81.66578702266384
halfselect_duty_max = 0.9993297578766942
halfselect_held1_mv = 799.8246973577855
snm0_mv = 467.38640979886384
snm1_mv = 225.98628559641833
leak_q1_pa = 0.06615151135203057
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.1440016866961837

[nominal.ss]
write0_ns = 0.6429938408329186
write0_margin_mv = 419.00780637422633
write0_held_mv = 799.9998163305431
write1_ns = 0.7487922557474036
write1_margin_mv = 425.2563553729749
write1_held_mv = 799.6359990956282
margin_mv = 419.00780637422633
read0_ns = 5.377443063790935
read_held0_mv = 799.9998163365581
read_q0_mv = 49.33035708509029
read_held1_mv = 799.6359990267584
read_q1_mv = 799.9999522899889
halfselect_qb_mv = 81.13286825007994
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.635999053611
snm0_mv = 462.329579776923
snm1_mv = 238.1846631843323
leak_q1_pa = 0.037914769422474466
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 5.750259378032516

[nominal.ff]
write0_ns = 0.34893370634913445
write0_margin_mv = 421.1394166228016
write0_held_mv = 799.9998092957751
write1_ns = 0.5997550365287054
write1_margin_mv = 411.366488511316
write1_held_mv = 799.776061601452
margin_mv = 411.366488511316
read0_ns = 2.6835019668832416
read_held0_mv = 799.9998093020071
read_q0_mv = 58.250652292221076
read_held1_mv = 799.7760615826155
read_q1_mv = 799.9999764469555
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9982198486104608
halfselect_held1_mv = 799.7760615960623
snm0_mv = 460.8884739848263
snm1_mv = 198.61108594982343
leak_q1_pa = 0.11873551493451977
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.3736818172671879

[nominal.sf]
write0_ns = 0.2827666024509323
write0_margin_mv = 421.45553674184885
write0_held_mv = 799.9974715844048
write1_ns = 0.5818593051565983
write1_margin_mv = 425.1841606208704
write1_held_mv = 799.9628992819196
margin_mv = 421.45553674184885
read0_ns = 2.408658960290353
read_held0_mv = 799.9974716842539
read_q0_mv = 51.914869846720585
read_held1_mv = 799.9628989580948
read_q1_mv = 799.9994950845867
halfselect_qb_mv = 81.53902653173796
halfselect_duty_max = 0.9993148390203714
halfselect_held1_mv = 799.9628992942825
snm0_mv = 390.11212654809276
snm1_mv = 219.03219286316707
leak_q1_pa = 0.2636059657403734
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.4888305080496826

[nominal.fs]
write0_ns = 0.8668163644357865
write0_margin_mv = 414.25528443346025
write0_held_mv = 799.9999870517588
write1_ns = 0.837420870591771
write1_margin_mv = 397.63023947810115
write1_held_mv = 796.5792563733618
margin_mv = 397.63023947810115
read0_ns = 7.086423966413179
read_held0_mv = 799.9999870520107
read_q0_mv = 45.44754967673007
read_held1_mv = 796.579256314357
read_q1_mv = 799.9999974376408
halfselect_qb_mv = 112.66694819819828
halfselect_duty_max = 0.9602396506816149
halfselect_held1_mv = 796.579256324526
snm0_mv = 415.5933809644054
snm1_mv = 102.44648695673739
leak_q1_pa = 0.026218610615913462
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.11236589917253377

[fault_snm1_mv]
tt = 152.45852374146295
ss = 187.92456995522716
ff = 108.6383848780193
sf = 208.9574066623457
fs = 12.65735472848439
