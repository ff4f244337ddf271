# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 263
batch = 16
seed = 1
tier = 2
area_um2 = 5.885000000000001
width_nm = 5500
height_nm = 1070
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 195
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 432.6453910361843
misses = 0
mean = 450.24799332622473
sigma = 8.919895525780156

[screen.rows."hold_snm1@ss"]
worst = 218.61602293854338
misses = 0
mean = 244.05638613637885
sigma = 9.345074165918042

[screen.rows."read_held0@ss"]
worst = 799.9997086752894
misses = 0
mean = 799.9998258098376
sigma = 4.990860410713597e-05

[screen.rows."read_held1@ss"]
worst = 799.3622542253224
misses = 0
mean = 799.5823027282269
sigma = 0.10337335853648351

[screen.rows."write_t0@ss"]
worst = 0.7976808719014077
misses = 0
mean = 0.6309821043692961
sigma = 0.07542839866897942

[screen.rows."write_t1@ss"]
worst = 0.7599225977297976
misses = 0
mean = 0.7268759768322072
sigma = 0.021673984988313227

[screen.rows."halfselect_held1@ss"]
worst = 799.3622542538492
misses = 0
mean = 799.5823027457541
sigma = 0.1033733585700493

[screen.rows."halfselect_duty@ss"]
worst = 0.999408982694149
misses = 0
mean = 0.9999497382668778
sigma = 0.000144511897497229
edge = 0.9995162025743861

[screen.rows."write_read_16x2@ss"]
worst = 416.43283578861656
misses = 0
mean = 417.28776106312176
sigma = 0.39507376971104224
read0_ns_mean = 6.167571440278542
read0_ns_sigma = 2.6807416748576953
edge = 14.209796464851628

[violations]
hold_snm0 = -3.178316592690461
hold_snm1 = -0.4410583206008003
read_held0 = -7.999974726816222
read_held1 = -7.965792580651932
write_t0 = -0.982381707612166
write_t1 = -0.9843316760103744
halfselect_held1 = -7.965792580679522
halfselect_duty = -0.5061319907605644
write_read_16x2 = -2.97178586503497

[nominal]

[nominal.tt]
write0_ns = 0.440021538248919
write0_margin_mv = 418.9258425632156
write0_held_mv = 799.9998203342917
write1_ns = 0.6319097141045518
write1_margin_mv = 425.2137512725346
write1_held_mv = 799.8247158399046
margin_mv = 418.9258425632156
read0_ns = 3.468763006179458
read_held0_mv = 799.9998203398122
read_q0_mv = 50.40914269426617
read_held1_mv = 799.8247158398807
read_q1_mv = 799.9999866592653
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9994682967662811
halfselect_held1_mv = 799.8247158474668
snm0_mv = 448.0363510669329
snm1_mv = 230.66145802006872
leak_q1_pa = 0.027018534978773268
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8756711550895342

[nominal.ss]
write0_ns = 0.6128144645994684
write0_margin_mv = 417.2899903412815
write0_held_mv = 799.9998164893431
write1_ns = 0.719620582524783
write1_margin_mv = 424.4311001633712
write1_held_mv = 799.6360201622716
margin_mv = 417.2899903412815
read0_ns = 5.037798776895627
read_held0_mv = 799.9998164954507
read_q0_mv = 49.48171260022416
read_held1_mv = 799.6360199696705
read_q1_mv = 799.9999732371768
halfselect_qb_mv = 81.12279027721983
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360199860242
snm0_mv = 450.2853956039624
snm1_mv = 246.44389113327836
leak_q1_pa = 0.017854641376491287
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.707840042094186

[nominal.ff]
write0_ns = 0.332033164002965
write0_margin_mv = 418.93789946378064
write0_held_mv = 799.9998099323606
write1_ns = 0.5885463746647162
write1_margin_mv = 410.6161665168456
write1_held_mv = 799.7760772894982
margin_mv = 410.6161665168456
read0_ns = 2.4623438464243748
read_held0_mv = 799.9998099371386
read_q0_mv = 51.08617979278859
read_held1_mv = 799.7760772817777
read_q1_mv = 799.9999921126712
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9983098898082972
halfselect_held1_mv = 799.776077286468
snm0_mv = 437.43970798837677
snm1_mv = 200.5601338976036
leak_q1_pa = 0.04426960025632819
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13932431827663083

[nominal.sf]
write0_ns = 0.25167421520260724
write0_margin_mv = 419.1111572106131
write0_held_mv = 799.9974726270228
write1_ns = 0.567236342055466
write1_margin_mv = 424.41867024212263
write1_held_mv = 799.9630365760634
margin_mv = 419.1111572106131
read0_ns = 1.7613143946990277
read_held0_mv = 799.9974726816222
read_q0_mv = 38.50331880308422
read_held1_mv = 799.9630362836078
read_q1_mv = 799.9996324051987
halfselect_qb_mv = 81.54743722924593
halfselect_duty_max = 0.9993885392323136
halfselect_held1_mv = 799.9630365372016
snm0_mv = 389.2945051168605
snm1_mv = 223.02550574517338
leak_q1_pa = 0.1490305275020365
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2763633760884129

[nominal.fs]
write0_ns = 0.8809146193916941
write0_margin_mv = 412.0707577092827
write0_held_mv = 799.9999870460076
write1_ns = 0.7834161994812803
write1_margin_mv = 397.178586503497
write1_held_mv = 796.5792581174247
margin_mv = 397.178586503497
read0_ns = 8.110951052097136
read_held0_mv = 799.9999870462472
read_q0_mv = 47.94286473329241
read_held1_mv = 796.5792580651932
read_q1_mv = 799.9999991066172
halfselect_qb_mv = 112.61206030150763
halfselect_duty_max = 0.9625131990760565
halfselect_held1_mv = 796.5792580679522
snm0_mv = 377.8316592690461
snm1_mv = 104.10583206008003
leak_q1_pa = 0.01438692914801365
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06165827184357749

[fault_snm1_mv]
tt = 153.9464396043545
ss = 191.07606904716144
ff = 109.6672757594378
sf = 212.23087256162611
fs = 14.556754650216622
