# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 80
batch = 5
seed = 1
tier = 2
area_um2 = 6.2421999999999995
width_nm = 5290
height_nm = 1180
deck = 0
place = 0
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 345
l2 = 270
l3 = 215
l4 = 285
l5 = 195
w3 = 640
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 433.4856870296137
misses = 0
mean = 456.0869601116021
sigma = 9.678723255523684

[screen.rows."hold_snm1@ss"]
worst = 222.8364736007478
misses = 0
mean = 243.93372654694133
sigma = 7.6042424023709385

[screen.rows."read_held0@ss"]
worst = 799.9995132390144
misses = 0
mean = 799.9997014583284
sigma = 8.735201642726952e-05

[screen.rows."read_held1@ss"]
worst = 799.5775929456851
misses = 0
mean = 799.7179414569136
sigma = 0.0663559377305831

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.82819837098642
sigma = 37.08194401688998

[screen.rows."write_t1@ss"]
worst = 0.7695739829608215
misses = 0
mean = 0.7221108090858633
sigma = 0.031167526929338652

[screen.rows."halfselect_held1@ss"]
worst = 799.5775930033875
misses = 0
mean = 799.7179414978177
sigma = 0.06635593608689114

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -172.17613767448614
misses = 4
mean = 331.10333706093587
sigma = 185.36352741955756

[violations]
hold_snm0 = -3.1684361007762045
hold_snm1 = -0.46069633464841575
read_held0 = -7.999959666519896
read_held1 = -7.9708749814616375
write_t0 = -0.9841183943187124
write_t1 = -0.983951348184481
halfselect_held1 = -7.970874981550212
halfselect_duty = -0.516544633492827
write_read_16x2 = -2.9814310745808568

[nominal]

[nominal.tt]
write0_ns = 0.41288276457413353
write0_margin_mv = 418.3258239287832
write0_held_mv = 799.9997261270488
write1_ns = 0.6430546645831043
write1_margin_mv = 423.09919798575055
write1_held_mv = 799.877756835686
margin_mv = 418.3258239287832
read0_ns = 3.792639196532079
read_held0_mv = 799.9997261363324
read_q0_mv = 55.685118276825676
read_held1_mv = 799.8777567782585
read_q1_mv = 799.9999514886775
halfselect_qb_mv = 79.69798247064666
halfselect_duty_max = 0.9997883373871446
halfselect_held1_mv = 799.8777568037674
snm0_mv = 466.6226840303842
snm1_mv = 234.50013077595116
leak_q1_pa = 0.08251086416477843
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 2.6740656835448853

[nominal.ss]
write0_ns = 0.5826313999079673
write0_margin_mv = 416.6856906405465
write0_held_mv = 799.9996881074776
write1_ns = 0.7329391254459239
write1_margin_mv = 422.1459895327473
write1_held_mv = 799.7522568429287
margin_mv = 416.6856906405465
read0_ns = 11.673834877333618
read_held0_mv = 799.9996881186049
read_q0_mv = 50.93866571462008
read_held1_mv = 799.7522567746352
read_q1_mv = 799.9999289206205
halfselect_qb_mv = 79.16180669723983
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7522568159479
snm0_mv = 455.5359726308653
snm1_mv = 245.25058461588958
leak_q1_pa = 0.043729390497137394
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.632011929426467

[nominal.ff]
write0_ns = 0.3014019902228373
write0_margin_mv = 418.3993957951428
write0_held_mv = 799.999732920938
write1_ns = 0.5942223038969559
write1_margin_mv = 410.68394992006927
write1_held_mv = 799.8099183040213
margin_mv = 410.68394992006927
read0_ns = 2.7808513279148883
read_held0_mv = 799.9997329297767
read_q0_mv = 60.175999665805975
read_held1_mv = 799.8099182729031
read_q1_mv = 799.9999632713948
halfselect_qb_mv = 80.91657501178426
halfselect_duty_max = 0.9985056910663843
halfselect_held1_mv = 799.8099182918303
snm0_mv = 463.3378665412218
snm1_mv = 205.11169568528135
leak_q1_pa = 0.16055738407650083
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.5053082071274851

[nominal.sf]
write0_ns = 0.23700376201176354
write0_margin_mv = 419.6470344548863
write0_held_mv = 799.9959664920456
write1_ns = 0.5721159090303729
write1_margin_mv = 421.9751059863499
write1_held_mv = 799.972580079377
margin_mv = 419.6470344548863
read0_ns = 5.129997825347019
read_held0_mv = 799.9959666519895
read_q0_mv = 52.82598365025812
read_held1_mv = 799.972579503858
read_q1_mv = 799.9992659618845
halfselect_qb_mv = 79.80682047611187
halfselect_duty_max = 0.9993840279057622
halfselect_held1_mv = 799.9725799486984
snm0_mv = 376.84361007762044
snm1_mv = 217.19642345024067
leak_q1_pa = 0.2967769666085626
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5503455286105712

[nominal.fs]
write0_ns = 0.7940802840643801
write0_margin_mv = 411.4445520171221
write0_held_mv = 799.9999805270963
write1_ns = 0.8024325907759504
write1_margin_mv = 398.1431074580857
write1_held_mv = 797.0874981740493
margin_mv = 398.1431074580857
read0_ns = 7.336502401983239
read_held0_mv = 799.9999805274234
read_q0_mv = 43.47374976724408
read_held1_mv = 797.0874981461637
read_q1_mv = 799.9999960400519
halfselect_qb_mv = 103.37056587837847
halfselect_duty_max = 0.9635544633492827
halfselect_held1_mv = 797.0874981550212
snm0_mv = 416.3090250119147
snm1_mv = 106.06963346484157
leak_q1_pa = 0.03337308438649296
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.14302804561936083

[fault_snm1_mv]
tt = 166.97339767078574
ss = 203.23832658799162
ff = 119.99067104462496
sf = 210.39904229487937
fs = 20.44148123470373
