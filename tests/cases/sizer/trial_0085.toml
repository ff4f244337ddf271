# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 85
batch = 5
seed = 1
tier = 2
area_um2 = 6.6124
width_nm = 5420
height_nm = 1220
deck = 0
place = 3

[point]
left_type = "nfet_01v8"
w_left = 595
l1 = 345
l2 = 310
l3 = 340
l4 = 285
l5 = 195
w3 = 640
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 456.83403890970123
misses = 0
mean = 477.9116967069104
sigma = 9.976969577332722

[screen.rows."hold_snm1@ss"]
worst = 196.423574857226
misses = 0
mean = 214.72187405579652
sigma = 7.201023631586791

[screen.rows."read_held0@ss"]
worst = 799.9997385245438
misses = 0
mean = 799.9998476721588
sigma = 4.454827852929962e-05

[screen.rows."read_held1@ss"]
worst = 799.2960184551206
misses = 0
mean = 799.5464820125736
sigma = 0.11790612420910507

[screen.rows."write_t0@ss"]
worst = 0.81164280406119
misses = 0
mean = 0.6455938359496054
sigma = 0.07568596142476049

[screen.rows."write_t1@ss"]
worst = 0.8438695599620019
misses = 0
mean = 0.782451223181513
sigma = 0.03257671369239264

[screen.rows."halfselect_held1@ss"]
worst = 799.2960186803091
misses = 0
mean = 799.5464821605276
sigma = 0.11790611672599927

[screen.rows."halfselect_duty@ss"]
worst = 0.993670885451138
misses = 0
mean = 0.9964171334092194
sigma = 0.0009721628437800135
edge = 0.9935006448778794

[screen.rows."write_read_16x2@ss"]
worst = 417.1429347534146
misses = 0
mean = 417.8980974463215
sigma = 0.36572369669903
read0_ns_mean = 6.6036881541817145
read0_ns_sigma = 2.0567696055829074
edge = 12.773996970930437

[violations]
hold_snm0 = -3.3447692158150915
hold_snm1 = -0.4487853918255834
read_held0 = -7.999977885971543
read_held1 = -7.969011352370992
write_t0 = -0.9831473348144466
write_t1 = -0.9828929213674081
halfselect_held1 = -7.969011317162866
halfselect_duty = -0.47102292715012983
write_read_16x2 = -2.9721569788579503

[nominal]

[nominal.tt]
write0_ns = 0.4503115177040069
write0_margin_mv = 419.72168165543627
write0_held_mv = 799.9998364608689
write1_ns = 0.6609667224450959
write1_margin_mv = 425.88047342233415
write1_held_mv = 799.8223924006472
margin_mv = 419.72168165543627
read0_ns = 3.9619706678931124
read_held0_mv = 799.999836468002
read_q0_mv = 61.535626140259424
read_held1_mv = 799.8223920442443
read_q1_mv = 799.999812386386
halfselect_qb_mv = 79.9217697907189
halfselect_duty_max = 0.997931526042521
halfselect_held1_mv = 799.8223921567298
snm0_mv = 495.7774824700715
snm1_mv = 208.07343923796336
leak_q1_pa = 0.09344109687392521
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 3.028299765281311

[nominal.ss]
write0_ns = 0.6252811811303189
write0_margin_mv = 417.9134741901458
write0_held_mv = 799.9998389390961
write1_ns = 0.7621733337685299
write1_margin_mv = 425.19211819871595
write1_held_mv = 799.608163487165
margin_mv = 417.9134741901458
read0_ns = 5.697918679355922
read_held0_mv = 799.9998389471509
read_q0_mv = 56.140954060510985
read_held1_mv = 799.6081630213665
read_q1_mv = 799.9997926172912
halfselect_qb_mv = 80.07763337893303
halfselect_duty_max = 0.9968512682244182
halfselect_held1_mv = 799.6081631462474
snm0_mv = 476.28157013585746
snm1_mv = 215.95802502791102
leak_q1_pa = 0.046105046863642585
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.9923046566692975

[nominal.ff]
write0_ns = 0.3327183923800128
write0_margin_mv = 419.7319827873454
write0_held_mv = 799.9998214314293
write1_ns = 0.6042073735652167
write1_margin_mv = 411.03843436897324
write1_held_mv = 799.7878039811642
margin_mv = 411.03843436897324
read0_ns = 2.842855088054236
read_held0_mv = 799.9998214391711
read_q0_mv = 67.0296614972744
read_held1_mv = 799.7878037805466
read_q1_mv = 799.9998170381914
halfselect_qb_mv = 80.92463218783128
halfselect_duty_max = 0.997267990373075
halfselect_held1_mv = 799.7878038892687
snm0_mv = 509.0272733766389
snm1_mv = 190.51656391597825
leak_q1_pa = 0.19569654056972308
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.6158985999000903

[nominal.sf]
write0_ns = 0.26337744879093705
write0_margin_mv = 420.182994625232
write0_held_mv = 799.9977884612641
write1_ns = 0.5886405499072112
write1_margin_mv = 424.8167441000298
write1_held_mv = 799.9585225554592
margin_mv = 420.182994625232
read0_ns = 2.2821166251983414
read_held0_mv = 799.9977885971542
read_q0_mv = 64.47133906620527
read_held1_mv = 799.9585205379088
read_q1_mv = 799.996879735286
halfselect_qb_mv = 79.67560712664553
halfselect_duty_max = 0.9970327522605658
halfselect_held1_mv = 799.9585227888865
snm0_mv = 394.47692158150915
snm1_mv = 177.8141224027741
leak_q1_pa = 0.3828161745933478
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.7098973089954553

[nominal.fs]
write0_ns = 0.8426332592776671
write0_margin_mv = 412.295369951546
write0_held_mv = 799.999987860271
write1_ns = 0.8553539316295939
write1_margin_mv = 397.215697885795
write1_held_mv = 796.9011320757085
margin_mv = 397.215697885795
read0_ns = 7.736140844378653
read_held0_mv = 799.9999878603919
read_q0_mv = 49.23522431739233
read_held1_mv = 796.9011352370992
read_q1_mv = 799.9999859530816
halfselect_qb_mv = 105.7077528770443
halfselect_duty_max = 0.959002292715013
halfselect_held1_mv = 796.9011317162866
snm0_mv = 473.2286333854451
snm1_mv = 104.87853918255834
leak_q1_pa = 0.03178967505901298
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.1362419799713026

[fault_snm1_mv]
tt = 168.98344003297714
ss = 191.8210738215273
ff = 134.40966602252007
sf = 175.0185114506419
fs = 37.08374157611621
