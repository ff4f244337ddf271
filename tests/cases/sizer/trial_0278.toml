# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 278
batch = 17
seed = 1
tier = 2
area_um2 = 7.2125
width_nm = 5770
height_nm = 1250
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 345
l5 = 195
w3 = 810
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 435.3073953965707
misses = 0
mean = 456.07062332513055
sigma = 9.330537206574496

[screen.rows."hold_snm1@ss"]
worst = 216.83194235226745
misses = 0
mean = 236.04165561010703
sigma = 8.963088411519944

[screen.rows."read_held0@ss"]
worst = 799.99956252387
misses = 0
mean = 799.9997216517318
sigma = 7.338734289999814e-05

[screen.rows."read_held1@ss"]
worst = 799.6730363565954
misses = 0
mean = 799.7749407130544
sigma = 0.04851603657339455

[screen.rows."write_t0@ss"]
worst = 0.8368444286876144
misses = 0
mean = 0.6532303089022438
sigma = 0.08364806633281394

[screen.rows."write_t1@ss"]
worst = 0.7668654771730985
misses = 0
mean = 0.7387056029159371
sigma = 0.01935608774930097

[screen.rows."halfselect_held1@ss"]
worst = 799.6730364057473
misses = 0
mean = 799.7749407455484
sigma = 0.048516036239850215

[screen.rows."halfselect_duty@ss"]
worst = 0.9982332149520516
misses = 0
mean = 0.9991519344815364
sigma = 0.0002903333685775405
edge = 0.9982809343758038

[screen.rows."write_read_16x2@ss"]
worst = 395.1212801551371
misses = 0
mean = 415.9056273170164
sigma = 4.441509014009617
read0_ns_mean = 7.456175373043384
read0_ns_sigma = 4.402066618709922
edge = 20.66237522917315

[violations]
hold_snm0 = -3.2197079095202406
hold_snm1 = -0.6408140038126185
read_held0 = -7.999967109819296
read_held1 = -7.978772178120334
write_t0 = -0.9819908347457956
write_t1 = -0.9840158931625257
halfselect_held1 = -7.978772178139864
halfselect_duty = -0.6658536912351842
write_read_16x2 = -2.9826723031904976

[nominal]

[nominal.tt]
write0_ns = 0.4572638651083558
write0_margin_mv = 418.44697678668024
write0_held_mv = 799.9997269553261
write1_ns = 0.6417009167350187
write1_margin_mv = 425.47576895965057
write1_held_mv = 799.8979361153366
margin_mv = 418.44697678668024
read0_ns = 3.7375204814750305
read_held0_mv = 799.9997269633117
read_q0_mv = 50.46153990206201
read_held1_mv = 799.897936044969
read_q1_mv = 799.9999697417405
halfselect_qb_mv = 77.74061933143307
halfselect_duty_max = 0.9992109956219792
halfselect_held1_mv = 799.8979360643498
snm0_mv = 472.22505150868153
snm1_mv = 228.94957565736715
leak_q1_pa = 0.026950880763210172
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.8734355125475232

[nominal.ss]
write0_ns = 0.6332590555633324
write0_margin_mv = 416.82637597784344
write0_held_mv = 799.9997087071571
write1_ns = 0.7341628261559663
write1_margin_mv = 424.59343500268943
write1_held_mv = 799.7997399764145
margin_mv = 416.82637597784344
read0_ns = 5.552470003875072
read_held0_mv = 799.9997087177666
read_q0_mv = 49.62220295693321
read_held1_mv = 799.7997398539403
read_q1_mv = 799.999953408787
halfselect_qb_mv = 77.42212221967443
halfselect_duty_max = 0.9992031864821911
halfselect_held1_mv = 799.7997398805229
snm0_mv = 455.2696732171271
snm1_mv = 237.29734596460096
leak_q1_pa = 0.01778048194789328
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.6965930018416207

[nominal.ff]
write0_ns = 0.3419285942556254
write0_margin_mv = 418.52463099417184
write0_held_mv = 799.9997218698359
write1_ns = 0.594824758566574
write1_margin_mv = 411.73671407141074
write1_held_mv = 799.8329293026571
margin_mv = 411.73671407141074
read0_ns = 2.644085638453518
read_held0_mv = 799.9997218769261
read_q0_mv = 51.122367719487414
read_held1_mv = 799.8329292712165
read_q1_mv = 799.9999782518811
halfselect_qb_mv = 78.56946016108638
halfselect_duty_max = 0.9985714526847005
halfselect_held1_mv = 799.8329292842649
snm0_mv = 480.2475359169113
snm1_mv = 208.26569123770432
leak_q1_pa = 0.04414784510187175
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.1389411331158639

[nominal.sf]
write0_ns = 0.2580447695190138
write0_margin_mv = 418.5883141401721
write0_held_mv = 799.9967108994032
write1_ns = 0.5785729210853532
write1_margin_mv = 424.4330592233223
write1_held_mv = 799.9751090604909
margin_mv = 418.5883141401721
read0_ns = 2.062076952760634
read_held0_mv = 799.9967109819296
read_q0_mv = 41.52808064574256
read_held1_mv = 799.9751083783195
read_q1_mv = 799.9992616002568
halfselect_qb_mv = 77.81435692020425
halfselect_duty_max = 0.9986744029447436
halfselect_held1_mv = 799.9751089417531
snm0_mv = 381.97079095202406
snm1_mv = 196.96389053837203
leak_q1_pa = 0.14895962067995594
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27623188592283177

[nominal.fs]
write0_ns = 0.9004582627102131
write0_margin_mv = 411.8622266212083
write0_held_mv = 799.999977528783
write1_ns = 0.7992053418737157
write1_margin_mv = 398.26723031904976
write1_held_mv = 797.8772186028654
margin_mv = 398.26723031904976
read0_ns = 8.743852377067071
read_held0_mv = 799.9999775292514
read_q0_mv = 47.950804247999024
read_held1_mv = 797.8772178120333
read_q1_mv = 799.999997889231
halfselect_qb_mv = 89.6084551290808
halfselect_duty_max = 0.9784853691235185
halfselect_held1_mv = 797.8772178139864
snm0_mv = 434.7710133730338
snm1_mv = 124.08140038126186
leak_q1_pa = 0.014121733296623695
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.060521718119807444

[fault_snm1_mv]
tt = 171.4771923612393
ss = 199.71458224778604
ff = 132.9793741532361
sf = 191.38402060899526
fs = 41.17942161994199
