# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 282
batch = 17
seed = 1
tier = 2
area_um2 = 5.7876
width_nm = 5565
height_nm = 1040
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 640
l1 = 185
l2 = 260
l3 = 215
l4 = 195
l5 = 195
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 440.46648288252715
misses = 0
mean = 458.844935421393
sigma = 9.36381579141017

[screen.rows."hold_snm1@ss"]
worst = 204.58970739423123
misses = 0
mean = 231.85043365376566
sigma = 9.952749104407898

[screen.rows."read_held0@ss"]
worst = 799.9997200680177
misses = 0
mean = 799.9998454754353
sigma = 4.924532933778763e-05

[screen.rows."read_held1@ss"]
worst = 798.9881609504639
misses = 0
mean = 799.3773007701269
sigma = 0.1796323302719919

[screen.rows."write_t0@ss"]
worst = 0.8400171288452878
misses = 0
mean = 0.6515794772945233
sigma = 0.08548708621531882

[screen.rows."write_t1@ss"]
worst = 0.8359136489019505
misses = 0
mean = 0.7634516110344839
sigma = 0.03444286177363471

[screen.rows."halfselect_held1@ss"]
worst = 798.9881610029241
misses = 0
mean = 799.3773008020166
sigma = 0.1796323293886259

[screen.rows."halfselect_duty@ss"]
worst = 0.9960598889738321
misses = 0
mean = 0.9986200700902069
sigma = 0.0009846770370172658
edge = 0.9956660389791552

[screen.rows."write_read_16x2@ss"]
worst = 416.890139540157
misses = 0
mean = 417.7505082942881
sigma = 0.40192907810071443
read0_ns_mean = 6.375124823076507
read0_ns_sigma = 2.709994332505683
edge = 14.505107820593555

[violations]
hold_snm0 = -3.2002621637328783
hold_snm1 = -0.3745371055679614
read_held0 = -7.99996411825309
read_held1 = -7.956326403406189
write_t0 = -0.9816779207842063
write_t1 = -0.9829356022566503
halfselect_held1 = -7.956326403565002
halfselect_duty = -0.4102697567492719
write_read_16x2 = -2.9599368529727497

[nominal]

[nominal.tt]
write0_ns = 0.4536178883276847
write0_margin_mv = 419.4651445966857
write0_held_mv = 799.9997841065504
write1_ns = 0.639229299048651
write1_margin_mv = 427.39249342602704
write1_held_mv = 799.7990377564666
margin_mv = 419.4651445966857
read0_ns = 3.3873848136965847
read_held0_mv = 799.999784114037
read_q0_mv = 54.72713808330938
read_held1_mv = 799.7990377644961
read_q1_mv = 799.999978600596
halfselect_qb_mv = 90.70153667167587
halfselect_duty_max = 0.9990738285705447
halfselect_held1_mv = 799.7990377800556
snm0_mv = 457.1853847692274
snm1_mv = 224.9434011992978
leak_q1_pa = 0.04551437352007248
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.475204520536392

[nominal.ss]
write0_ns = 0.6275971281536972
write0_margin_mv = 417.75460301656165
write0_held_mv = 799.9998360223848
write1_ns = 0.748353844911307
write1_margin_mv = 426.92690825408886
write1_held_mv = 799.4725665410969
margin_mv = 417.75460301656165
read0_ns = 5.215497706604779
read_held0_mv = 799.999836029171
read_q0_mv = 53.744285446343305
read_held1_mv = 799.4725664780177
read_q1_mv = 799.9999650154554
halfselect_qb_mv = 88.80788745387461
halfselect_duty_max = 0.9987141015008092
halfselect_held1_mv = 799.4725665005882
snm0_mv = 458.46089322205074
snm1_mv = 234.73259668992384
leak_q1_pa = 0.028506494040292374
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.323374167557346

[nominal.ff]
write0_ns = 0.3385923191965041
write0_margin_mv = 419.40854048610754
write0_held_mv = 799.9996971431785
write1_ns = 0.5899571167303748
write1_margin_mv = 410.37975190293054
write1_held_mv = 799.7829871495595
margin_mv = 410.37975190293054
read0_ns = 2.386583415043276
read_held0_mv = 799.9996971522315
read_q0_mv = 55.530489262451475
read_held1_mv = 799.7829871383125
read_q1_mv = 799.9999847981587
halfselect_qb_mv = 94.44899751883993
halfselect_duty_max = 0.9983563721179962
halfselect_held1_mv = 799.7829871501876
snm0_mv = 450.1429716878306
snm1_mv = 203.45338130692798
leak_q1_pa = 0.07840928427371718
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.24676798558696275

[nominal.sf]
write0_ns = 0.2572975981449446
write0_margin_mv = 419.315771570349
write0_held_mv = 799.9964117235346
write1_ns = 0.5655164824562746
write1_margin_mv = 426.8408489015578
write1_held_mv = 799.9637884056815
margin_mv = 419.315771570349
read0_ns = 1.7929472306889522
read_held0_mv = 799.996411825309
read_q0_mv = 44.04361963622509
read_held1_mv = 799.96378812141
read_q1_mv = 799.999428661982
halfselect_qb_mv = 90.6206056196239
halfselect_duty_max = 0.9987270757555962
halfselect_held1_mv = 799.9637886066023
snm0_mv = 380.0262163732878
snm1_mv = 214.38079050645166
leak_q1_pa = 0.2977978107165935
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5522385899107234

[nominal.fs]
write0_ns = 0.9161039607896839
write0_margin_mv = 412.3225091671877
write0_held_mv = 799.9999868017865
write1_ns = 0.8532198871674836
write1_margin_mv = 395.99368529727496
write1_held_mv = 795.6326405015618
margin_mv = 395.99368529727496
read0_ns = 8.253516909411886
read_held0_mv = 799.9999868020461
read_q0_mv = 52.272269311504765
read_held1_mv = 795.6326403406189
read_q1_mv = 799.9999987528106
halfselect_qb_mv = 136.46119929453272
halfselect_duty_max = 0.9529269756749272
halfselect_held1_mv = 795.6326403565001
snm0_mv = 396.8640619906892
snm1_mv = 97.45371055679614
leak_q1_pa = 0.016940875785520504
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07260375815474973

[fault_snm1_mv]
tt = 139.43286001637773
ss = 176.29336906646648
ff = 96.76112369167456
sf = 204.09675041801634
fs = 4.542242155891841e-07
