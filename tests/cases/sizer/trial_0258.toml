# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 258
batch = 16
seed = 1
tier = 2
area_um2 = 5.328600000000001
width_nm = 4980
height_nm = 1070
deck = 0
place = 1

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 260
l3 = 205
l4 = 255
l5 = 195
w3 = 445
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 431.1906996298608
misses = 0
mean = 452.0669939092812
sigma = 12.417002782295723

[screen.rows."hold_snm1@ss"]
worst = 206.36336270124215
misses = 0
mean = 237.59947180771462
sigma = 11.490965705483463

[screen.rows."read_held0@ss"]
worst = 799.9998098705571
misses = 0
mean = 799.9998949542797
sigma = 3.320929094539453e-05

[screen.rows."read_held1@ss"]
worst = 798.8572657053942
misses = 0
mean = 799.2975995346916
sigma = 0.2031279731315784

[screen.rows."write_t0@ss"]
worst = 0.8038092577313645
misses = 0
mean = 0.6023197540977825
sigma = 0.08987179301367597

[screen.rows."write_t1@ss"]
worst = 0.805619446460355
misses = 0
mean = 0.7440059311271364
sigma = 0.02742663732780801

[screen.rows."halfselect_held1@ss"]
worst = 798.8572657306552
misses = 0
mean = 799.297599549107
sigma = 0.20312797267430308

[screen.rows."halfselect_duty@ss"]
worst = 0.9929859712719917
misses = 0
mean = 0.9970374086018031
sigma = 0.0011952137272695533
edge = 0.9934517674199944

[screen.rows."write_read_16x2@ss"]
worst = 415.3701087007641
misses = 0
mean = 416.3282954517876
sigma = 0.46199195261649106
read0_ns_mean = 6.018910085924341
read0_ns_sigma = 1.576499730861964
edge = 10.748409278510234

[violations]
hold_snm0 = -3.0946467311410077
hold_snm1 = -0.277910666831331
read_held0 = -7.999981975644584
read_held1 = -7.949215300108527
write_t0 = -0.983939637295897
write_t1 = -0.9840365062727665
halfselect_held1 = -7.94921530209422
halfselect_duty = -0.20230583561956839
write_read_16x2 = -2.9586162681838832

[nominal]

[nominal.tt]
write0_ns = 0.3962747877656678
write0_margin_mv = 417.8354066564244
write0_held_mv = 799.9998809237904
write1_ns = 0.6336891759876266
write1_margin_mv = 425.47030377972993
write1_held_mv = 799.7413974116185
margin_mv = 417.8354066564244
read0_ns = 3.305851799429391
read_held0_mv = 799.9998809290759
read_q0_mv = 63.24024119083023
read_held1_mv = 799.7413973443194
read_q1_mv = 799.9999670326732
halfselect_qb_mv = 82.06207053027362
halfselect_duty_max = 0.9981913175433874
halfselect_held1_mv = 799.7413973619213
snm0_mv = 454.11020889987753
snm1_mv = 218.28493302095228
leak_q1_pa = 0.06373764363520884
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.065738059764428

[nominal.ss]
write0_ns = 0.5835087650031063
write0_margin_mv = 416.3365507493383
write0_held_mv = 799.9998888224244
write1_ns = 0.7342296904943311
write1_margin_mv = 424.96329713483397
write1_held_mv = 799.4053685270246
margin_mv = 416.3365507493383
read0_ns = 5.481566506391445
read_held0_mv = 799.9998888277146
read_q0_mv = 59.54205480355064
read_held1_mv = 799.4053686979735
read_q1_mv = 799.9999821152702
halfselect_qb_mv = 82.61098227596494
halfselect_duty_max = 0.9978058142587543
halfselect_held1_mv = 799.4053687065751
snm0_mv = 452.5300757318354
snm1_mv = 241.32976830252636
leak_q1_pa = 0.015279483201694886
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.3172908132745476

[nominal.ff]
write0_ns = 0.26504162065719683
write0_margin_mv = 417.3566540683202
write0_held_mv = 799.9998623146823
write1_ns = 0.5830650039979872
write1_margin_mv = 409.6140881342907
write1_held_mv = 799.726396091086
margin_mv = 409.6140881342907
read0_ns = 2.152149833971947
read_held0_mv = 799.9998623204995
read_q0_mv = 67.02720431520984
read_held1_mv = 799.7263960330012
read_q1_mv = 799.9999091981308
halfselect_qb_mv = 83.38390269151144
halfselect_duty_max = 0.9969958402216434
halfselect_held1_mv = 799.7263960783686
snm0_mv = 451.61734518714917
snm1_mv = 187.46564264802865
leak_q1_pa = 0.4159316026279867
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 1.3090175482094217

[nominal.sf]
write0_ns = 0.21988278009657414
write0_margin_mv = 417.4806101374894
write0_held_mv = 799.9981975124643
write1_ns = 0.5649004012688295
write1_margin_mv = 424.59268261092666
write1_held_mv = 799.9483046728933
margin_mv = 417.4806101374894
read0_ns = 1.5109716739690242
read_held0_mv = 799.9981975644583
read_q0_mv = 44.70212967036297
read_held1_mv = 799.9483038514312
read_q1_mv = 799.9985966995872
halfselect_qb_mv = 81.36357535272825
halfselect_duty_max = 0.9986749440431595
halfselect_held1_mv = 799.9483047294453
snm0_mv = 401.22655962867276
snm1_mv = 207.73765023488625
leak_q1_pa = 0.5236510224267367
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9710625525902711

[nominal.fs]
write0_ns = 0.8030181352051482
write0_margin_mv = 409.6888944399648
write0_held_mv = 799.9999912895494
write1_ns = 0.7981746863616763
write1_margin_mv = 395.86162681838834
write1_held_mv = 794.9215300736493
margin_mv = 395.86162681838834
read0_ns = 9.034327791259571
read_held0_mv = 799.999991289763
read_q0_mv = 61.93101115191454
read_held1_mv = 794.9215300108527
read_q1_mv = 799.9999986201699
halfselect_qb_mv = 195.8491295938106
halfselect_duty_max = 0.9321305835619569
halfselect_held1_mv = 794.9215302094219
snm0_mv = 369.4646731141008
snm1_mv = 87.7910666831331
leak_q1_pa = 0.018065627119256966
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07742412133152426

[fault_snm1_mv]
tt = 179.3132411766141
ss = 208.07456689920227
ff = 146.218224485772
sf = 204.6991609990542
fs = 36.07025576435859
