# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 295
batch = 18
seed = 1
tier = 2
area_um2 = 6.76875
width_nm = 5415
height_nm = 1250
deck = 1
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 215
l4 = 345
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
worst = 423.27015936293805
misses = 0
mean = 441.88513289832474
sigma = 8.742583804973524

[screen.rows."hold_snm1@ss"]
worst = 234.31228988605187
misses = 0
mean = 257.2234637941161
sigma = 9.05748857957075

[screen.rows."read_held0@ss"]
worst = 799.9995609252895
misses = 0
mean = 799.9997206107798
sigma = 7.382437272553325e-05

[screen.rows."read_held1@ss"]
worst = 799.674314199909
misses = 0
mean = 799.7759394214293
sigma = 0.048317147718879926

[screen.rows."write_t0@ss"]
worst = 0.7586239157147059
misses = 0
mean = 0.6026739465279248
sigma = 0.07149264924648685

[screen.rows."write_t1@ss"]
worst = 0.7472951791725535
misses = 0
mean = 0.7161874047554951
sigma = 0.020358932322823313

[screen.rows."halfselect_held1@ss"]
worst = 799.6743142221244
misses = 0
mean = 799.7759394349971
sigma = 0.048317147295207745

[screen.rows."halfselect_duty@ss"]
worst = 0.9996815286576748
misses = 0
mean = 0.9999867303607365
sigma = 6.500769053299946e-05
edge = 0.9997917072891375

[screen.rows."write_read_16x2@ss"]
worst = 415.27681748104396
misses = 0
mean = 416.1017512890392
sigma = 0.38149089088400134
read0_ns_mean = 5.91156385116862
read0_ns_sigma = 2.2796077082375548
edge = 12.750386975881284

[violations]
hold_snm0 = -3.191349651560913
hold_snm1 = -0.6558885222989838
read_held0 = -7.999966894591541
read_held1 = -7.978538732951855
write_t0 = -0.9834154137084375
write_t1 = -0.9848520630927393
halfselect_held1 = -7.9785387208103025
halfselect_duty = -0.6834485167115922
write_read_16x2 = -2.985153745271436

[nominal]

[nominal.tt]
write0_ns = 0.4173629157877965
write0_margin_mv = 417.6024476838159
write0_held_mv = 799.9997259599032
write1_ns = 0.6286966902002149
write1_margin_mv = 423.3916420585366
write1_held_mv = 799.8981178364011
margin_mv = 417.6024476838159
read0_ns = 3.6605466152686574
read_held0_mv = 799.9997259677256
read_q0_mv = 50.38999640188297
read_held1_mv = 799.8981178059096
read_q1_mv = 799.9999848566733
halfselect_qb_mv = 77.72521434138743
halfselect_duty_max = 0.999674478545785
halfselect_held1_mv = 799.8981178146229
snm0_mv = 446.6283783848686
snm1_mv = 244.3730021232297
leak_q1_pa = 0.026982105785777755
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8745396530881898

[nominal.ss]
write0_ns = 0.588742249132137
write0_margin_mv = 416.10635580937475
write0_held_mv = 799.9997076857969
write1_ns = 0.7091760667558447
write1_margin_mv = 422.410629654276
write1_held_mv = 799.8006347477035
margin_mv = 416.10635580937475
read0_ns = 4.934974539044205
read_held0_mv = 799.9997076957367
read_q0_mv = 49.423351380134825
read_held1_mv = 799.8006347333627
read_q1_mv = 799.9999763219882
halfselect_qb_mv = 77.3826630103596
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8006347457793
snm0_mv = 441.9387375136175
snm1_mv = 259.0275455320404
leak_q1_pa = 0.017805635438294942
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.700407787424362

[nominal.ff]
write0_ns = 0.30935623185506955
write0_margin_mv = 417.56720932588576
write0_held_mv = 799.9997205890888
write1_ns = 0.5851621749079072
write1_margin_mv = 411.1358741402371
write1_held_mv = 799.8323995531129
margin_mv = 411.1358741402371
read0_ns = 2.597367622380432
read_held0_mv = 799.9997205961281
read_q0_mv = 51.073149147100786
read_held1_mv = 799.832399539231
read_q1_mv = 799.9999894759671
halfselect_qb_mv = 78.564463997127
halfselect_duty_max = 0.9989047842100263
halfselect_held1_mv = 799.8323995448601
snm0_mv = 442.19950493502205
snm1_mv = 215.82654404389385
leak_q1_pa = 0.0442115961896139
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13914176914572726

[nominal.sf]
write0_ns = 0.23731773215015117
write0_margin_mv = 417.83798611440017
write0_held_mv = 799.9966893915854
write1_ns = 0.567702466697483
write1_margin_mv = 422.1971554525214
write1_held_mv = 799.9755288073775
margin_mv = 417.83798611440017
read0_ns = 1.6977385961731102
read_held0_mv = 799.9966894591541
read_q0_mv = 37.48900983738363
read_held1_mv = 799.975528327427
read_q1_mv = 799.9995664921737
halfselect_qb_mv = 77.80840795264841
halfselect_duty_max = 0.9994460577145219
halfselect_held1_mv = 799.975528596177
snm0_mv = 380.53212323348
snm1_mv = 221.1523328477456
leak_q1_pa = 0.1489856415320956
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27628013919460465

[nominal.fs]
write0_ns = 0.8292293145781233
write0_margin_mv = 410.90573879963495
write0_held_mv = 799.9999773434024
write1_ns = 0.7573968453630329
write1_margin_mv = 398.5153745271436
write1_held_mv = 797.8538720926751
margin_mv = 398.5153745271436
read0_ns = 8.587569150244818
read_held0_mv = 799.9999773437991
read_q0_mv = 47.940042181069124
read_held1_mv = 797.8538732951855
read_q1_mv = 799.9999990304017
halfselect_qb_mv = 89.92793497892842
halfselect_duty_max = 0.9802448516711593
halfselect_held1_mv = 797.8538720810302
snm0_mv = 379.1349651560913
snm1_mv = 125.58885222989838
leak_q1_pa = 0.014291519356834925
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.061249372711558836

[fault_snm1_mv]
tt = 175.34030147012578
ss = 208.88182498744885
ff = 134.84750242933612
sf = 213.18346000148043
fs = 42.74513012568754
