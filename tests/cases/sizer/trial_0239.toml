# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 239
batch = 14
seed = 1
tier = 2
area_um2 = 5.8344000000000005
width_nm = 5610
height_nm = 1040
deck = 3
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 185
l2 = 260
l3 = 215
l4 = 165
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 440.48208514082773
misses = 0
mean = 456.586941007631
sigma = 8.98362786553055

[screen.rows."hold_snm1@ss"]
worst = 216.19810255853486
misses = 0
mean = 230.42696662895753
sigma = 7.781379445587658

[screen.rows."read_held0@ss"]
worst = 799.9996226290498
misses = 0
mean = 799.9997517358355
sigma = 6.454361925612837e-05

[screen.rows."read_held1@ss"]
worst = 799.1293997067045
misses = 0
mean = 799.481398365626
sigma = 0.13729170151705175

[screen.rows."write_t0@ss"]
worst = 0.42285754719785906
misses = 0
mean = 0.3914739252212249
sigma = 0.017296174186878708

[screen.rows."write_t1@ss"]
worst = 0.7690391151958806
misses = 0
mean = 0.7130068103670162
sigma = 0.025046743331717566

[screen.rows."halfselect_held1@ss"]
worst = 799.1293998073094
misses = 0
mean = 799.48139848472
sigma = 0.13729170229498122

[screen.rows."halfselect_duty@ss"]
worst = 0.9986777482554317
misses = 0
mean = 0.9994364746380597
sigma = 0.0003684438000864354
edge = 0.9983311432378005

[screen.rows."write_read_16x2@ss"]
worst = 417.60059119307516
misses = 0
mean = 417.84902088184293
sigma = 0.142768135167966
read0_ns_mean = 2.5293630078064866
read0_ns_sigma = 0.8213938548470355
edge = 4.993544572347593

[violations]
hold_snm0 = -3.056241708939473
hold_snm1 = -0.4315000480566725
read_held0 = -7.999936322489545
read_held1 = -7.960101384262601
write_t0 = -0.990768679861529
write_t1 = -0.9847194298613298
halfselect_held1 = -7.9601013850285
halfselect_duty = -0.5214275950044389
write_read_16x2 = -2.9596255977715797

[nominal]

[nominal.tt]
write0_ns = 0.2660418344377611
write0_margin_mv = 418.3820949543758
write0_held_mv = 799.9996408074254
write1_ns = 0.6087494509451687
write1_margin_mv = 425.53771073922644
write1_held_mv = 799.8281638957236
margin_mv = 418.3820949543758
read0_ns = 1.5161210616554968
read_held0_mv = 799.9996408259653
read_q0_mv = 67.81818279274025
read_held1_mv = 799.8281637224168
read_q1_mv = 799.9997579717017
halfselect_qb_mv = 100.74760840083577
halfselect_duty_max = 0.9990125400945544
halfselect_held1_mv = 799.8281639228163
snm0_mv = 464.33113123562555
snm1_mv = 219.51632877841962
leak_q1_pa = 0.3947965789020425
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 12.79486894039259

[nominal.ss]
write0_ns = 0.3891938658560967
write0_margin_mv = 417.86815705168846
write0_held_mv = 799.999768893249
write1_ns = 0.7148016647615663
write1_margin_mv = 425.01565023263663
write1_held_mv = 799.4921936011076
margin_mv = 417.86815705168846
read0_ns = 2.2177878582577364
read_held0_mv = 799.9997689044152
read_q0_mv = 59.143099393441155
read_held1_mv = 799.492193433075
read_q1_mv = 799.9998576880533
halfselect_qb_mv = 96.51383801383808
halfselect_duty_max = 0.9994460856541991
halfselect_held1_mv = 799.4921935455714
snm0_mv = 457.9499458597995
snm1_mv = 230.1765107259547
leak_q1_pa = 0.09368668127220146
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 14.213223177046993

[nominal.ff]
write0_ns = 0.17535243210868856
write0_margin_mv = 417.0761451883238
write0_held_mv = 799.9992943481781
write1_ns = 0.5374241889212357
write1_margin_mv = 409.7821050478907
write1_held_mv = 799.8240869160954
margin_mv = 409.7821050478907
read0_ns = 1.1305799696688297
read_held0_mv = 799.9992943869747
read_q0_mv = 75.31232929844292
read_held1_mv = 799.8240866659619
read_q1_mv = 799.9995661313268
halfselect_qb_mv = 107.98421966760074
halfselect_duty_max = 0.9982128227129579
halfselect_held1_mv = 799.8240870375294
snm0_mv = 466.5369571589395
snm1_mv = 204.7038298170891
leak_q1_pa = 1.6820101669924652
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 5.293616338672763

[nominal.sf]
write0_ns = 0.15190027755980218
write0_margin_mv = 416.7812546505676
write0_held_mv = 799.9936321899502
write1_ns = 0.520269244906487
write1_margin_mv = 424.7677295425707
write1_held_mv = 799.9642644424118
margin_mv = 416.7812546505676
read0_ns = 0.9338580820217288
read_held0_mv = 799.9936322489546
read_q0_mv = 25.150099276349742
read_held1_mv = 799.9642605870831
read_q1_mv = 799.9925647723586
halfselect_qb_mv = 101.00698851782153
halfselect_duty_max = 0.9941469188779593
halfselect_held1_mv = 799.9642675006879
snm0_mv = 365.6241708939473
snm1_mv = 180.47841919158037
leak_q1_pa = 2.527024787881758
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.686110981763668

[nominal.fs]
write0_ns = 0.46156600692355454
write0_margin_mv = 415.333527017262
write0_held_mv = 799.9999795074947
write1_ns = 0.7640285069335135
write1_margin_mv = 395.962559777158
write1_held_mv = 796.0101386679414
margin_mv = 395.962559777158
read0_ns = 2.6994347546872746
read_held0_mv = 799.9999795081835
read_q0_mv = 66.89845989016358
read_held1_mv = 796.0101384262601
read_q1_mv = 799.9999892377617
halfselect_qb_mv = 131.1445920303606
halfselect_duty_max = 0.9640427595004439
halfselect_held1_mv = 796.0101385028499
snm0_mv = 411.7820962322513
snm1_mv = 103.15000480566725
leak_q1_pa = 0.076422540879667
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.3275267186783722

[fault_snm1_mv]
tt = 116.07332079358616
ss = 129.1271773599185
ff = 100.83057015459413
sf = 170.3271396907029
fs = 5.1976081687012e-07
