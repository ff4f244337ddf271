# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 164
batch = 10
seed = 1
tier = 2
area_um2 = 6.388050000000001
width_nm = 5755
height_nm = 1110
deck = 0
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.4121884041958
misses = 0
mean = 467.2598044163997
sigma = 9.040100239514857

[screen.rows."hold_snm1@ss"]
worst = 205.98639820088772
misses = 0
mean = 227.97253851032076
sigma = 8.78671214118608

[screen.rows."read_held0@ss"]
worst = 799.9997086734954
misses = 0
mean = 799.9998258080152
sigma = 4.990862979553688e-05

[screen.rows."read_held1@ss"]
worst = 799.3622188226493
misses = 0
mean = 799.5822788548417
sigma = 0.1033731778843164

[screen.rows."write_t0@ss"]
worst = 0.8537216098851967
misses = 0
mean = 0.6676432563506082
sigma = 0.08514639262027289

[screen.rows."write_t1@ss"]
worst = 0.7928598764899846
misses = 0
mean = 0.7453898791995393
sigma = 0.023202048535798367

[screen.rows."halfselect_held1@ss"]
worst = 799.3622188806172
misses = 0
mean = 799.5822788914888
sigma = 0.10337317805808975

[screen.rows."halfselect_duty@ss"]
worst = 0.9979129396378994
misses = 0
mean = 0.9994137642594675
sigma = 0.0005121640867928259
edge = 0.997877271999089

[screen.rows."write_read_16x2@ss"]
worst = 379.38608155686524
misses = 0
mean = 415.98132268452446
sigma = 7.803412078523327
read0_ns_mean = 7.531605032987582
read0_ns_sigma = 4.721246071152324
edge = 21.695343246444555

[violations]
hold_snm0 = -3.313703640769911
hold_snm1 = -0.413355779790615
read_held0 = -7.999974726887881
read_held1 = -7.965792567516624
write_t0 = -0.9815106280250672
write_t1 = -0.9834849795722369
halfselect_held1 = -7.96579256760318
halfselect_duty = -0.4627066356539722
write_read_16x2 = -2.9725088898821443

[nominal]

[nominal.tt]
write0_ns = 0.4705522551965231
write0_margin_mv = 419.2922230335794
write0_held_mv = 799.999820334818
write1_ns = 0.641480106333546
write1_margin_mv = 426.42152996733796
write1_held_mv = 799.8246989585513
margin_mv = 419.2922230335794
read0_ns = 3.5721330869713626
read_held0_mv = 799.9998203400121
read_q0_mv = 50.45887114738504
read_held1_mv = 799.8246988231053
read_q1_mv = 799.9999696477481
halfselect_qb_mv = 81.66504422811936
halfselect_duty_max = 0.9990330822765827
halfselect_held1_mv = 799.8246988424603
snm0_mv = 479.14211761553514
snm1_mv = 217.925246365954
leak_q1_pa = 0.027021787585290724
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 0.8757827269468905

[nominal.ss]
write0_ns = 0.64747017924849
write0_margin_mv = 417.5884627145078
write0_held_mv = 799.9998164870436
write1_ns = 0.7387657795499649
write1_margin_mv = 425.69348790359476
write1_held_mv = 799.6360002046729
margin_mv = 417.5884627145078
read0_ns = 5.501580846585739
read_held0_mv = 799.9998164933581
read_q0_mv = 49.61571813263849
read_held1_mv = 799.6359998163006
read_q1_mv = 799.9999530885947
halfselect_qb_mv = 81.12341005451248
halfselect_duty_max = 0.9994863886386156
halfselect_held1_mv = 799.6359998473753
snm0_mv = 466.5052906361605
snm1_mv = 229.8274980631189
leak_q1_pa = 0.01785507505736028
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7079058142594055

[nominal.ff]
write0_ns = 0.3521860963349699
write0_margin_mv = 419.3843429801746
write0_held_mv = 799.9998099456943
write1_ns = 0.5956589194026236
write1_margin_mv = 411.1497513562702
write1_held_mv = 799.7760633547258
margin_mv = 411.1497513562702
read0_ns = 2.528092948424643
read_held0_mv = 799.9998099504438
read_q0_mv = 51.12050055992845
read_held1_mv = 799.7760633425364
read_q1_mv = 799.9999781980327
halfselect_qb_mv = 83.29719378152532
halfselect_duty_max = 0.9977672258391976
halfselect_held1_mv = 799.7760633578105
snm0_mv = 483.9133860010142
snm1_mv = 193.58066488651505
leak_q1_pa = 0.044269492585624626
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13932397941774605

[nominal.sf]
write0_ns = 0.26505185817018173
write0_margin_mv = 419.4131833061463
write0_held_mv = 799.9974726258013
write1_ns = 0.5755780435899567
write1_margin_mv = 425.67389847099736
write1_held_mv = 799.9626654850086
margin_mv = 419.4131833061463
read0_ns = 2.059105542541957
read_held0_mv = 799.9974726887881
read_q0_mv = 41.36850908692421
read_held1_mv = 799.9626650210954
read_q1_mv = 799.9992611492532
halfselect_qb_mv = 81.54743722924593
halfselect_duty_max = 0.9984426740556955
halfselect_held1_mv = 799.9626656351113
snm0_mv = 391.3703640769911
snm1_mv = 196.30281915841738
leak_q1_pa = 0.14903096118290549
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2763641803096091

[nominal.fs]
write0_ns = 0.9244685987466426
write0_margin_mv = 412.5660322109648
write0_held_mv = 799.999987188033
write1_ns = 0.8257510213881574
write1_margin_mv = 397.25088898821446
write1_held_mv = 796.5792584668771
margin_mv = 397.25088898821446
read0_ns = 8.33724296811647
read_held0_mv = 799.9999871883098
read_q0_mv = 47.950393707874795
read_held1_mv = 796.5792567516625
read_q1_mv = 799.9999978068635
halfselect_qb_mv = 112.38149628783562
halfselect_duty_max = 0.9581706635653973
halfselect_held1_mv = 796.579256760318
snm0_mv = 435.60707571872587
snm1_mv = 101.3355779790615
leak_q1_pa = 0.014404710063642412
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.061734705256975476

[fault_snm1_mv]
tt = 150.30865175882033
ss = 184.5869474371347
ff = 106.77630578071332
sf = 189.07751146470093
fs = 11.397686368396196
