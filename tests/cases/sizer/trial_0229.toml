# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 229
batch = 14
seed = 1
tier = 2
area_um2 = 5.7673
width_nm = 5390
height_nm = 1070
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 200
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 426.5784975501166
misses = 0
mean = 444.3609920277246
sigma = 9.135595735239436

[screen.rows."hold_snm1@ss"]
worst = 226.1938956442065
misses = 0
mean = 252.056771546424
sigma = 9.503781744788167

[screen.rows."read_held0@ss"]
worst = 799.9996836202566
misses = 0
mean = 799.9998107828818
sigma = 5.437626335520528e-05

[screen.rows."read_held1@ss"]
worst = 799.366361683108
misses = 0
mean = 799.5838687929597
sigma = 0.102875415790366

[screen.rows."write_t0@ss"]
worst = 0.7741572598314761
misses = 0
mean = 0.6168554553582365
sigma = 0.07184169409238492

[screen.rows."write_t1@ss"]
worst = 0.7552957670821172
misses = 0
mean = 0.7202062720520471
sigma = 0.022808558406937348

[screen.rows."halfselect_held1@ss"]
worst = 799.3663617051066
misses = 0
mean = 799.5838688063074
sigma = 0.10287541592259365

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 402.4484434528007
misses = 0
mean = 416.42823232646316
sigma = 3.002598103958397
read0_ns_mean = 6.897143257950661
read0_ns_sigma = 4.266754590263668
edge = 19.697407028741665

[violations]
hold_snm0 = -3.0746149320649225
hold_snm1 = -0.5354566714308951
read_held0 = -7.9999724025473755
read_held1 = -7.970113952905434
write_t0 = -0.982628588537314
write_t1 = -0.9846626550208132
halfselect_held1 = -7.970113952919612
halfselect_duty = -0.5990156596004959
write_read_16x2 = -2.9728162553378286

[nominal]

[nominal.tt]
write0_ns = 0.42752452767812343
write0_margin_mv = 418.6485434987746
write0_held_mv = 799.9998045406253
write1_ns = 0.6287728051105717
write1_margin_mv = 424.5308368465921
write1_held_mv = 799.8292204701064
margin_mv = 418.6485434987746
read0_ns = 3.447071395694479
read_held0_mv = 799.9998045463756
read_q0_mv = 50.38400476309027
read_held1_mv = 799.8292205453048
read_q1_mv = 799.9999879900361
halfselect_qb_mv = 81.61549208320403
halfselect_duty_max = 0.9997378075495362
halfselect_held1_mv = 799.8292205517465
snm0_mv = 442.318147012516
snm1_mv = 238.63852676459754
leak_q1_pa = 0.02695413336972763
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.873540924391598

[nominal.ss]
write0_ns = 0.600927559036263
write0_margin_mv = 417.0540605541018
write0_held_mv = 799.9998007461375
write1_ns = 0.7127661752847132
write1_margin_mv = 423.7084409030076
write1_held_mv = 799.6373180765966
margin_mv = 417.0540605541018
read0_ns = 5.072577643225799
read_held0_mv = 799.9998007529597
read_q0_mv = 49.40440891229065
read_held1_mv = 799.6373178607012
read_q1_mv = 799.9999794703268
halfselect_qb_mv = 81.12088633151632
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6373178707561
snm0_mv = 444.4779918738235
snm1_mv = 254.5007843139102
leak_q1_pa = 0.017843799354766432
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.7062402367836884

[nominal.ff]
write0_ns = 0.32342811828698537
write0_margin_mv = 418.6243849715725
write0_held_mv = 799.9997929425758
write1_ns = 0.5861995105368862
write1_margin_mv = 410.4489543087171
write1_held_mv = 799.7927012365265
margin_mv = 410.4489543087171
read0_ns = 2.4450978070582323
read_held0_mv = 799.9997929478445
read_q0_mv = 51.06908351401426
read_held1_mv = 799.7927012283901
read_q1_mv = 799.9999920552793
halfselect_qb_mv = 83.12471633524372
halfselect_duty_max = 0.9987087054178119
halfselect_held1_mv = 799.7927012330995
snm0_mv = 432.6987118444472
snm1_mv = 210.05712747109288
leak_q1_pa = 0.04376880802237082
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13774894094002554

[nominal.sf]
write0_ns = 0.24603695376680257
write0_margin_mv = 418.8670326046924
write0_held_mv = 799.9972401963581
write1_ns = 0.5645087572751208
write1_margin_mv = 423.67548481766306
write1_held_mv = 799.9631050018567
margin_mv = 418.8670326046924
read0_ns = 1.8534668385083677
read_held0_mv = 799.9972402547376
read_q0_mv = 37.185300585505985
read_held1_mv = 799.963104696116
read_q1_mv = 799.9996253067743
halfselect_qb_mv = 81.54716094951823
halfselect_duty_max = 0.9994235001504421
halfselect_held1_mv = 799.9631049511842
snm0_mv = 382.50466291151565
snm1_mv = 225.03643523990237
leak_q1_pa = 0.14902011916118063
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27634268577567045

[nominal.fs]
write0_ns = 0.8685705731342974
write0_margin_mv = 411.75424065122166
write0_held_mv = 799.9999858412818
write1_ns = 0.7668672489593433
write1_margin_mv = 397.28162553378286
write1_held_mv = 797.0113953079133
margin_mv = 397.28162553378286
read0_ns = 8.056994779872213
read_held0_mv = 799.9999858415313
read_q0_mv = 47.93916903437773
read_held1_mv = 797.0113952905434
read_q1_mv = 799.9999992166989
halfselect_qb_mv = 103.25848434925874
halfselect_duty_max = 0.9718015659600496
halfselect_held1_mv = 797.0113952919612
snm0_mv = 367.46149320649226
snm1_mv = 113.54566714308952
leak_q1_pa = 0.0131565765226771
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.0563855412729449

[fault_snm1_mv]
tt = 161.74742645973316
ss = 197.79137257479513
ff = 118.93718797241146
sf = 215.03812715513678
fs = 23.430060773628956
