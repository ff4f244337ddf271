# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 253
batch = 15
seed = 1
tier = 2
area_um2 = 5.999550000000001
width_nm = 5405
height_nm = 1110
deck = 3
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 195
w3 = 445
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 441.05078021638514
misses = 0
mean = 459.8917898416531
sigma = 8.829762385863734

[screen.rows."hold_snm1@ss"]
worst = 213.73066078878202
misses = 0
mean = 237.72363224051904
sigma = 9.117013443188455

[screen.rows."read_held0@ss"]
worst = 799.9997097376273
misses = 0
mean = 799.9998264603223
sigma = 4.9636923669519136e-05

[screen.rows."read_held1@ss"]
worst = 799.3597968848737
misses = 0
mean = 799.5804712226686
sigma = 0.10380337769767663

[screen.rows."write_t0@ss"]
worst = 0.7816818449342087
misses = 0
mean = 0.6210457648440176
sigma = 0.07297572557355535

[screen.rows."write_t1@ss"]
worst = 0.7594115999356745
misses = 0
mean = 0.7261345272548093
sigma = 0.021753877317611404

[screen.rows."halfselect_held1@ss"]
worst = 799.3597969244956
misses = 0
mean = 799.580471248372
sigma = 0.10380337675166973

[screen.rows."halfselect_duty@ss"]
worst = 0.9976608185097575
misses = 0
mean = 0.9992015290384492
sigma = 0.0005438136419964069
edge = 0.99757008811246

[screen.rows."write_read_16x2@ss"]
worst = 415.99536994089567
misses = 0
mean = 416.84933125821175
sigma = 0.3946598130490304
read0_ns_mean = 6.026789474850768
read0_ns_sigma = 2.568355707230871
edge = 13.73185659654338

[violations]
hold_snm0 = -3.306511166484713
hold_snm1 = -0.4355769706740081
read_held0 = -7.999974890977668
read_held1 = -7.966290354018968
write_t0 = -0.9828944848996803
write_t1 = -0.9843345551928602
halfselect_held1 = -7.966290354077126
halfselect_duty = -0.4859783471971746
write_read_16x2 = -2.9756434701753474

[nominal]

[nominal.tt]
write0_ns = 0.43236104506009454
write0_margin_mv = 418.42712672322887
write0_held_mv = 799.9998209893773
write1_ns = 0.6314985699500681
write1_margin_mv = 424.3264039574578
write1_held_mv = 799.8244050414459
margin_mv = 418.42712672322887
read0_ns = 3.496940814806962
read_held0_mv = 799.999820994346
read_q0_mv = 50.387574715394486
read_held1_mv = 799.8244049711592
read_q1_mv = 799.9999724116792
halfselect_qb_mv = 81.6739854633556
halfselect_duty_max = 0.9993259636685252
halfselect_held1_mv = 799.824404987358
snm0_mv = 468.3834038954759
snm1_mv = 224.6132055777824
leak_q1_pa = 0.027026991755718655
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8759452393669356

[nominal.ss]
write0_ns = 0.604341123686682
write0_margin_mv = 416.85217937895874
write0_held_mv = 799.9998171329601
write1_ns = 0.7187762531702475
write1_margin_mv = 423.46670426598575
write1_held_mv = 799.6344116122854
margin_mv = 416.85217937895874
read0_ns = 4.932634657779246
read_held0_mv = 799.9998171393269
read_q0_mv = 49.41581215921521
read_held1_mv = 799.6344110513102
read_q1_mv = 799.9999614805197
halfselect_qb_mv = 81.20170198376923
halfselect_duty_max = 0.9989946372807026
halfselect_held1_mv = 799.6344110715432
snm0_mv = 459.5775841906529
snm1_mv = 239.85671094182356
leak_q1_pa = 0.017864616036478154
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.709397352626819

[nominal.ff]
write0_ns = 0.3252127003415577
write0_margin_mv = 418.4044461083236
write0_held_mv = 799.9998108112978
write1_ns = 0.5886184050081482
write1_margin_mv = 410.63709357905964
write1_held_mv = 799.7770162337648
margin_mv = 410.63709357905964
read0_ns = 2.482321969299363
read_held0_mv = 799.9998108161054
read_q0_mv = 51.071499448460536
read_held1_mv = 799.7770162029148
read_q1_mv = 799.9999781596194
halfselect_qb_mv = 83.29534631832533
halfselect_duty_max = 0.9979972178116441
halfselect_held1_mv = 799.777016216676
snm0_mv = 469.4623094631841
snm1_mv = 197.0842139097137
leak_q1_pa = 0.04423913492479503
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13922843845114444

[nominal.sf]
write0_ns = 0.24771675488873335
write0_margin_mv = 418.6467597034408
write0_held_mv = 799.9974890464111
write1_ns = 0.5669989575116716
write1_margin_mv = 423.39097534583914
write1_held_mv = 799.96251847494
margin_mv = 418.6467597034408
read0_ns = 1.709560752809196
read_held0_mv = 799.9974890977668
read_q0_mv = 37.36751575091674
read_held1_mv = 799.9625179741213
read_q1_mv = 799.9992893544321
halfselect_qb_mv = 81.55345651164339
halfselect_duty_max = 0.9988101366907358
halfselect_held1_mv = 799.9625184950534
snm0_mv = 390.6511166484713
snm1_mv = 204.99171521615963
leak_q1_pa = 0.14904115268332685
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2763830795077201

[nominal.fs]
write0_ns = 0.8552757550159829
write0_margin_mv = 411.58167896668795
write0_held_mv = 799.9999872062954
write1_ns = 0.7832722403569932
write1_margin_mv = 397.5643470175347
write1_held_mv = 796.6290342976887
margin_mv = 397.5643470175347
read0_ns = 8.183005028176282
read_held0_mv = 799.9999872065142
read_q0_mv = 47.939690138026734
read_held1_mv = 796.6290354018968
read_q1_mv = 799.9999981046296
halfselect_qb_mv = 111.50680806493855
halfselect_duty_max = 0.9604978347197175
halfselect_held1_mv = 796.6290354077125
snm0_mv = 410.40152585848955
snm1_mv = 103.55769706740081
leak_q1_pa = 0.014259860653398349
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06111369254502537

[fault_snm1_mv]
tt = 152.53810517303566
ss = 188.94623838675173
ff = 108.36374022567645
sf = 196.92614471552685
fs = 13.740268435034961
