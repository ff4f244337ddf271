# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 228
batch = 14
seed = 1
tier = 2
area_um2 = 5.79405
width_nm = 5415
height_nm = 1070
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 310
l3 = 195
l4 = 160
l5 = 195
w3 = 470
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 424.334659393149
misses = 0
mean = 442.51545817778907
sigma = 9.317593984772447

[screen.rows."hold_snm1@ss"]
worst = 214.0874742804819
misses = 0
mean = 242.80514523551417
sigma = 10.237742190622326

[screen.rows."read_held0@ss"]
worst = 799.9995828678268
misses = 0
mean = 799.9997694345161
sigma = 7.345784775116405e-05

[screen.rows."read_held1@ss"]
worst = 799.0345614838831
misses = 0
mean = 799.4042587652724
sigma = 0.17096203967715665

[screen.rows."write_t0@ss"]
worst = 0.7591016969160513
misses = 0
mean = 0.6330702215162921
sigma = 0.05970010637892958

[screen.rows."write_t1@ss"]
worst = 0.8355331707977598
misses = 0
mean = 0.7611519659210929
sigma = 0.03555055656950846

[screen.rows."halfselect_held1@ss"]
worst = 799.0345615145399
misses = 0
mean = 799.404258784219
sigma = 0.17096203870480442

[screen.rows."halfselect_duty@ss"]
worst = 0.9993455493822694
misses = 0
mean = 0.9999519936197127
sigma = 0.00014712361910376373
edge = 0.9995106227624013

[screen.rows."write_read_16x2@ss"]
worst = 417.95197341845585
misses = 0
mean = 418.8749412548852
sigma = 0.4157625755134105
read0_ns_mean = 5.90512937732413
read0_ns_sigma = 2.50361638333402
edge = 13.41597852732619

[violations]
hold_snm0 = -2.9748866927158337
hold_snm1 = -0.4896321941748781
read_held0 = -7.999925039957027
read_held1 = -7.961110972741263
write_t0 = -0.9831437317441931
write_t1 = -0.9833307396764189
halfselect_held1 = -7.961110972784225
halfselect_duty = -0.5866313976645465
write_read_16x2 = -2.9725654588459327

[nominal]

[nominal.tt]
write0_ns = 0.43904505876772326
write0_margin_mv = 420.57044371974035
write0_held_mv = 799.9995877158307
write1_ns = 0.6247084770948135
write1_margin_mv = 424.68757565321494
write1_held_mv = 799.8374396162329
margin_mv = 420.57044371974035
read0_ns = 3.3887667389499114
read_held0_mv = 799.9995877284475
read_q0_mv = 51.68764905555085
read_held1_mv = 799.8374396205027
read_q1_mv = 799.99998857511
halfselect_qb_mv = 103.36191950464405
halfselect_duty_max = 0.9994953311979771
halfselect_held1_mv = 799.8374396303751
snm0_mv = 435.2810684313938
snm1_mv = 237.6661311836496
leak_q1_pa = 0.027014897928629225
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.8755102078489828

[nominal.ss]
write0_ns = 0.6178928350031079
write0_margin_mv = 418.8758724165623
write0_held_mv = 799.9997551431666
write1_ns = 0.7460745766528447
write1_margin_mv = 423.87397289731155
write1_held_mv = 799.4948473549707
margin_mv = 418.8758724165623
read0_ns = 4.858638823381355
read_held0_mv = 799.9997551522838
read_q0_mv = 50.33939796246428
read_held1_mv = 799.494847337337
read_q1_mv = 799.9999800161972
halfselect_qb_mv = 98.38505338078299
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.4948473513309
snm0_mv = 442.3794849987365
snm1_mv = 245.77694549864952
leak_q1_pa = 0.017906953484649518
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.71581836776413

[nominal.ff]
write0_ns = 0.3183839935997579
write0_margin_mv = 420.5929077543501
write0_held_mv = 799.9990868851207
write1_ns = 0.5639962400794047
write1_margin_mv = 410.48593895385744
write1_held_mv = 799.8337351314975
margin_mv = 410.48593895385744
read0_ns = 2.396662104304511
read_held0_mv = 799.999086909937
read_q0_mv = 52.74662485523759
read_held1_mv = 799.8337351263432
read_q1_mv = 799.9999925455277
halfselect_qb_mv = 112.0359480369038
halfselect_duty_max = 0.9992798389866948
halfselect_held1_mv = 799.833735133979
snm0_mv = 423.27905708805804
snm1_mv = 223.81628173930042
leak_q1_pa = 0.04421163684719537
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13914260927127461

[nominal.sf]
write0_ns = 0.2584924132069144
write0_margin_mv = 420.86577963513037
write0_held_mv = 799.9925038466463
write1_ns = 0.5478004887205401
write1_margin_mv = 423.8459497912872
write1_held_mv = 799.9735228654124
margin_mv = 420.86577963513037
read0_ns = 1.6716089152530884
read_held0_mv = 799.9925039957027
read_q0_mv = 37.0425810643035
read_held1_mv = 799.9735226760437
read_q1_mv = 799.9996493201875
halfselect_qb_mv = 103.67464176728149
halfselect_duty_max = 0.9986590119078755
halfselect_held1_mv = 799.9735230599991
snm0_mv = 357.4886692715834
snm1_mv = 226.65617979041704
leak_q1_pa = 0.14899218543529463
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27629088551622555

[nominal.fs]
write0_ns = 0.8428134127903419
write0_margin_mv = 413.700654114347
write0_held_mv = 799.999977012386
write1_ns = 0.8334630161790528
write1_margin_mv = 397.25654588459327
write1_held_mv = 796.1110973357073
margin_mv = 397.25654588459327
read0_ns = 7.634686800989087
read_held0_mv = 799.9999770128717
read_q0_mv = 52.12672034921951
read_held1_mv = 796.1110972741263
read_q1_mv = 799.99999923201
halfselect_qb_mv = 130.90139358108115
halfselect_duty_max = 0.9705631397664547
halfselect_held1_mv = 796.1110972784226
snm0_mv = 366.05531648521645
snm1_mv = 108.9632194174878
leak_q1_pa = 0.014443128105921755
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.061899354632505184

[fault_snm1_mv]
tt = 126.55752677091539
ss = 136.9010273337778
ff = 114.84230732254272
sf = 209.18929685594108
fs = 5.97885948457045e-07
