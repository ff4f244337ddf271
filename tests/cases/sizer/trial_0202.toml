# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 202
batch = 12
seed = 1
tier = 2
area_um2 = 5.7673
width_nm = 5390
height_nm = 1070
deck = 2
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 200
l2 = 275
l3 = 205
l4 = 255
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
worst = 432.7324416694295
misses = 0
mean = 450.3865097612207
sigma = 8.831390437878827

[screen.rows."hold_snm1@ss"]
worst = 220.79654840823207
misses = 0
mean = 246.805961558669
sigma = 9.410251284305362

[screen.rows."read_held0@ss"]
worst = 799.9997086132656
misses = 0
mean = 799.9998257703201
sigma = 4.991276571554126e-05

[screen.rows."read_held1@ss"]
worst = 799.3622568887127
misses = 0
mean = 799.5823045352995
sigma = 0.10337370383016847

[screen.rows."write_t0@ss"]
worst = 0.75325339730548
misses = 0
mean = 0.6107423510070247
sigma = 0.06541611195604521

[screen.rows."write_t1@ss"]
worst = 0.7567913205902528
misses = 0
mean = 0.7234265794264273
sigma = 0.021629830746183822

[screen.rows."halfselect_held1@ss"]
worst = 799.362256913408
misses = 0
mean = 799.5823045516851
sigma = 0.10337370316757338

[screen.rows."halfselect_duty@ss"]
worst = 0.999419279396534
misses = 0
mean = 0.9999526216415688
sigma = 0.00013803376726707892
edge = 0.9995385203397676

[screen.rows."write_read_16x2@ss"]
worst = 416.73210685901574
misses = 0
mean = 417.57656164002265
sigma = 0.3857083116728971
read0_ns_mean = 5.655979425598259
read0_ns_sigma = 2.1571115359379402
edge = 12.12731403341208

[violations]
hold_snm0 = -3.157770245586481
hold_snm1 = -0.4428065352222339
read_held0 = -7.999974724387305
read_held1 = -7.965792579569606
write_t0 = -0.9832931467069269
write_t1 = -0.9845798945256982
halfselect_held1 = -7.965792579601438
halfselect_duty = -0.5108254840075965
write_read_16x2 = -2.972810814588259

[nominal]

[nominal.tt]
write0_ns = 0.4239003903182681
write0_margin_mv = 419.22030875199886
write0_held_mv = 799.999820245992
write1_ns = 0.6301487160633741
write1_margin_mv = 424.530838331553
write1_held_mv = 799.8247130804677
margin_mv = 419.22030875199886
read0_ns = 3.3930238129638894
read_held0_mv = 799.9998202512843
read_q0_mv = 50.982913722270986
read_held1_mv = 799.8247130807497
read_q1_mv = 799.9999838964127
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9994690027087927
halfselect_held1_mv = 799.8247130898715
snm0_mv = 449.3472491989531
snm1_mv = 231.0968495980077
leak_q1_pa = 0.03297275646962916
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.0686625904842224

[nominal.ss]
write0_ns = 0.5970361415082284
write0_margin_mv = 417.58283100669627
write0_held_mv = 799.9998164452437
write1_ns = 0.7158194223203651
write1_margin_mv = 423.70847068467486
write1_held_mv = 799.63602098112
margin_mv = 417.58283100669627
read0_ns = 4.753561800876085
read_held0_mv = 799.9998164512187
read_q0_mv = 49.10713406287343
read_held1_mv = 799.6360209594512
read_q1_mv = 799.9999742207219
halfselect_qb_mv = 81.13286825007994
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.636020973407
snm0_mv = 450.488755646611
snm1_mv = 249.22625875542056
leak_q1_pa = 0.020875879150339394
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.16604183109708

[nominal.ff]
write0_ns = 0.31875867144299086
write0_margin_mv = 419.2273718680433
write0_held_mv = 799.999809780192
write1_ns = 0.5867440560719785
write1_margin_mv = 410.4483103345343
write1_held_mv = 799.7760737987782
margin_mv = 410.4483103345343
read0_ns = 2.4249869637326213
read_held0_mv = 799.9998097852592
read_q0_mv = 52.42480442707201
read_held1_mv = 799.7760737868078
read_q1_mv = 799.9999886251152
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9983036005869508
halfselect_held1_mv = 799.7760737934336
snm0_mv = 440.22845098712844
snm1_mv = 200.36157615094496
leak_q1_pa = 0.056625060543269434
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.17821109870581522

[nominal.sf]
write0_ns = 0.24752814349202445
write0_margin_mv = 419.5186383045238
write0_held_mv = 799.9974723841717
write1_ns = 0.56594679957864
write1_margin_mv = 423.6737141417615
write1_held_mv = 799.962953147151
margin_mv = 419.5186383045238
read0_ns = 1.7097891014027482
read_held0_mv = 799.9974724387305
read_q0_mv = 38.58164034987111
read_held1_mv = 799.9629527931228
read_q1_mv = 799.9995489159766
halfselect_qb_mv = 81.53902653173796
halfselect_duty_max = 0.9993702434003353
halfselect_held1_mv = 799.9629530932107
snm0_mv = 389.571457077647
snm1_mv = 222.6445286569554
leak_q1_pa = 0.1705415322850179
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.31625196203853767

[nominal.fs]
write0_ns = 0.8353426646536555
write0_margin_mv = 412.4482265974434
write0_held_mv = 799.9999869313804
write1_ns = 0.7710052737150903
write1_margin_mv = 397.2810814588259
write1_held_mv = 796.5792580040855
margin_mv = 397.2810814588259
read0_ns = 7.502427928524426
read_held0_mv = 799.9999869316533
read_q0_mv = 47.38588758195722
read_held1_mv = 796.5792579569606
read_q1_mv = 799.999998955576
halfselect_qb_mv = 112.61206030150763
halfselect_duty_max = 0.9629825484007597
halfselect_held1_mv = 796.5792579601439
snm0_mv = 375.7770245586481
snm1_mv = 104.28065352222339
leak_q1_pa = 0.01581764233482552
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06779015218538813

[fault_snm1_mv]
tt = 154.04585005771773
ss = 191.97616363305607
ff = 109.53019634941055
sf = 211.98711994233074
fs = 14.764964722628095
