# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 272
batch = 17
seed = 1
tier = 2
area_um2 = 5.328600000000001
width_nm = 4980
height_nm = 1070
deck = 0
place = 0

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 200
w3 = 445
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 428.7221138706501
misses = 0
mean = 448.9463321825098
sigma = 12.20178793333251

[screen.rows."hold_snm1@ss"]
worst = 211.5840258379107
misses = 0
mean = 242.31147069353156
sigma = 11.351714614252776

[screen.rows."read_held0@ss"]
worst = 799.9997937651733
misses = 0
mean = 799.9998860285252
sigma = 3.613097244903008e-05

[screen.rows."read_held1@ss"]
worst = 798.8647386821668
misses = 0
mean = 799.3002603397201
sigma = 0.20213978320786394

[screen.rows."write_t0@ss"]
worst = 0.8047064333970084
misses = 0
mean = 0.6028592612441669
sigma = 0.09002893136044791

[screen.rows."write_t1@ss"]
worst = 0.8051763340099143
misses = 0
mean = 0.743733923665968
sigma = 0.02735703723601455

[screen.rows."halfselect_held1@ss"]
worst = 798.8647387070486
misses = 0
mean = 799.3002603535112
sigma = 0.20213978297146884

[screen.rows."halfselect_duty@ss"]
worst = 0.9929929925128818
misses = 0
mean = 0.9970243898763632
sigma = 0.0011628916152779732
edge = 0.9935357150305293

[screen.rows."write_read_16x2@ss"]
worst = 415.3700371153238
misses = 0
mean = 416.3281627815005
sigma = 0.4619929104583955
read0_ns_mean = 6.3678549277698595
read0_ns_sigma = 2.002244460072418
edge = 12.374588307987114

[violations]
hold_snm0 = -3.0574639387712716
hold_snm1 = -0.36738869386457423
read_held0 = -7.999980333462986
read_held1 = -7.956629895599496
write_t0 = -0.9838031699972525
write_t1 = -0.9840751916170766
halfselect_held1 = -7.956629895747108
halfselect_duty = -0.36730136437714056
write_read_16x2 = -2.9586241674067946

[nominal]

[nominal.tt]
write0_ns = 0.3966069795303895
write0_margin_mv = 417.8354384014603
write0_held_mv = 799.999870647736
write1_ns = 0.6336833290485657
write1_margin_mv = 425.4703030015058
write1_held_mv = 799.7482066361525
margin_mv = 417.8354384014603
read0_ns = 3.302864950242821
read_held0_mv = 799.9998706538225
read_q0_mv = 63.24025169515301
read_held1_mv = 799.7482066975734
read_q1_mv = 799.9999692037914
halfselect_qb_mv = 81.98904159132013
halfselect_duty_max = 0.9985912656411529
halfselect_held1_mv = 799.7482067135887
snm0_mv = 450.25441540081465
snm1_mv = 225.3985966893352
leak_q1_pa = 0.06366535445535837
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.063511181861629

[nominal.ss]
write0_ns = 0.5839062709704468
write0_margin_mv = 416.33635302003535
write0_held_mv = 799.9998794000671
write1_ns = 0.7340044339721743
write1_margin_mv = 424.9632963408294
write1_held_mv = 799.4075034276376
margin_mv = 416.33635302003535
read0_ns = 5.539521601111133
read_held0_mv = 799.9998794065816
read_q0_mv = 59.54206788576423
read_held1_mv = 799.4075033632122
read_q1_mv = 799.9999828171098
halfselect_qb_mv = 82.56231072077534
halfselect_duty_max = 0.997297297231853
halfselect_held1_mv = 799.4075033722413
snm0_mv = 449.3596255367956
snm1_mv = 245.98976407300978
leak_q1_pa = 0.015266563283395596
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.315978764238635

[nominal.ff]
write0_ns = 0.26655480897030337
write0_margin_mv = 417.35692558568957
write0_held_mv = 799.9998503667645
write1_ns = 0.5829806888745281
write1_margin_mv = 409.6141245708206
write1_held_mv = 799.7494567612465
margin_mv = 409.6141245708206
read0_ns = 2.149124950112096
read_held0_mv = 799.9998503731109
read_q0_mv = 67.02721453540609
read_held1_mv = 799.7494567092612
read_q1_mv = 799.999916550944
halfselect_qb_mv = 83.14873515746005
halfselect_duty_max = 0.9976131813600659
halfselect_held1_mv = 799.7494567500721
snm0_mv = 447.0907124139337
snm1_mv = 196.75502268727146
leak_q1_pa = 0.41522158809207677
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 1.3067905748854496

[nominal.sf]
write0_ns = 0.22011740331479146
write0_margin_mv = 417.48063787913065
write0_held_mv = 799.9980332872454
write1_ns = 0.5648260253902322
write1_margin_mv = 424.5926987260936
write1_held_mv = 799.9484742240128
margin_mv = 417.48063787913065
read0_ns = 1.548280386380938
read_held0_mv = 799.9980333462986
read_q0_mv = 44.70223825182085
read_held1_mv = 799.9484734282094
read_q1_mv = 799.9986623784073
halfselect_qb_mv = 81.36562172296551
halfselect_duty_max = 0.9987516822293401
halfselect_held1_mv = 799.9484742615043
snm0_mv = 394.3758760162658
snm1_mv = 209.54848121602183
leak_q1_pa = 0.523634209852267
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.9710264944700914

[nominal.fs]
write0_ns = 0.8098415001373738
write0_margin_mv = 409.6886760387025
write0_held_mv = 799.9999905704123
write1_ns = 0.7962404191461729
write1_margin_mv = 395.86241674067946
write1_held_mv = 795.6629895825462
margin_mv = 395.86241674067946
read0_ns = 9.025889952689766
read_held0_mv = 799.9999905706607
read_q0_mv = 61.93101199994324
read_held1_mv = 795.6629895599497
read_q1_mv = 799.9999987361376
halfselect_qb_mv = 142.0064829821719
halfselect_duty_max = 0.9486301364377141
halfselect_held1_mv = 795.6629895747108
snm0_mv = 365.74639387712716
snm1_mv = 96.73886938645742
leak_q1_pa = 0.0167130849090813
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07162777773647468

[fault_snm1_mv]
tt = 186.77031200447146
ss = 213.39945916558534
ff = 155.5432675941516
sf = 206.7087314553654
fs = 44.592889398475236
