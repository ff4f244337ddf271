# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 267
batch = 16
seed = 1
tier = 2
area_um2 = 5.6857500000000005
width_nm = 5415
height_nm = 1050
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 195
l2 = 275
l3 = 215
l4 = 195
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
worst = 432.80492667421254
misses = 0
mean = 450.824393681225
sigma = 8.913688798228955

[screen.rows."hold_snm1@ss"]
worst = 214.94137382121494
misses = 0
mean = 241.96070749717907
sigma = 9.667800854807396

[screen.rows."read_held0@ss"]
worst = 799.9996752256832
misses = 0
mean = 799.9998146562023
sigma = 5.653815660218013e-05

[screen.rows."read_held1@ss"]
worst = 799.179837912619
misses = 0
mean = 799.4816199084956
sigma = 0.14045306702466995

[screen.rows."write_t0@ss"]
worst = 0.7708849918603757
misses = 0
mean = 0.6252722343187976
sigma = 0.0672268250607399

[screen.rows."write_t1@ss"]
worst = 0.7837118895942297
misses = 0
mean = 0.7360708091003918
sigma = 0.02440944740295524

[screen.rows."halfselect_held1@ss"]
worst = 799.1798379440354
misses = 0
mean = 799.4816198850199
sigma = 0.14045313830288528

[screen.rows."halfselect_duty@ss"]
worst = 0.9993519112467766
misses = 0
mean = 0.9999630780269703
sigma = 0.00013893442880734118
edge = 0.9995462747405482

[screen.rows."write_read_16x2@ss"]
worst = 416.8976258409122
misses = 0
mean = 417.7565898340275
sigma = 0.39280197062665756
read0_ns_mean = 5.848048035444882
read0_ns_sigma = 2.466212803315185
edge = 13.246686445390438

[violations]
hold_snm0 = -3.1628177086595928
hold_snm1 = -0.44580941837989
read_held0 = -7.999960161900133
read_held1 = -7.962316787460993
write_t0 = -0.9829392486869486
write_t1 = -0.9838040603973468
halfselect_held1 = -7.962316787514958
halfselect_duty = -0.5179965188205238
write_read_16x2 = -2.9710616838418735

[nominal]

[nominal.tt]
write0_ns = 0.43557048122934816
write0_margin_mv = 419.413751926959
write0_held_mv = 799.9997512153201
write1_ns = 0.6294801799233198
write1_margin_mv = 424.83848115781433
write1_held_mv = 799.8238265797974
margin_mv = 419.413751926959
read0_ns = 3.3753540281680756
read_held0_mv = 799.9997512226173
read_q0_mv = 51.00246806287057
read_held1_mv = 799.8238265507189
read_q1_mv = 799.9999822116848
halfselect_qb_mv = 90.5063044192542
halfselect_duty_max = 0.9995543668046594
halfselect_held1_mv = 799.8238265635581
snm0_mv = 449.7271895654001
snm1_mv = 231.65542086945328
leak_q1_pa = 0.031067162731268638
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.0069438587613506

[nominal.ss]
write0_ns = 0.6092040764149171
write0_margin_mv = 417.7603803680337
write0_held_mv = 799.9998037859999
write1_ns = 0.7276126515689754
write1_margin_mv = 424.04728979181715
write1_held_mv = 799.5554738777275
margin_mv = 417.7603803680337
read0_ns = 4.8126396723628915
read_held0_mv = 799.9998037918618
read_q0_mv = 49.36245456231076
read_held1_mv = 799.5554740450175
read_q1_mv = 799.9999727594418
halfselect_qb_mv = 88.2667944093779
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5554740628596
snm0_mv = 450.6807834207803
snm1_mv = 244.62205009218118
leak_q1_pa = 0.01993941401282754
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 3.0248628042761196

[nominal.ff]
write0_ns = 0.3253797675611523
write0_margin_mv = 419.42502542048834
write0_held_mv = 799.9996643347523
write1_ns = 0.5840275178052394
write1_margin_mv = 410.4002830794521
write1_held_mv = 799.7958593425933
margin_mv = 410.4002830794521
read0_ns = 2.4065178624937715
read_held0_mv = 799.9996643437045
read_q0_mv = 52.24465313845014
read_held1_mv = 799.7958593481114
read_q1_mv = 799.9999871982376
halfselect_qb_mv = 94.20908532585187
halfselect_duty_max = 0.9987026853486896
halfselect_held1_mv = 799.7958593577298
snm0_mv = 443.4354747828241
snm1_mv = 207.99996095204054
leak_q1_pa = 0.05263953335721272
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.16566779770207818

[nominal.sf]
write0_ns = 0.2524805921170099
write0_margin_mv = 419.68006576063596
write0_held_mv = 799.9960161058011
write1_ns = 0.558681103054397
write1_margin_mv = 424.0421583577624
write1_held_mv = 799.9672082820427
margin_mv = 419.68006576063596
read0_ns = 1.707285143883709
read_held0_mv = 799.9960161900133
read_q0_mv = 38.35565179980446
read_held1_mv = 799.9672079907315
read_q1_mv = 799.9995214230464
halfselect_qb_mv = 90.5876178599945
halfselect_duty_max = 0.9989907434210181
halfselect_held1_mv = 799.9672083919686
snm0_mv = 376.2817708659593
snm1_mv = 220.0281607801606
leak_q1_pa = 0.164119282240519
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.3043425511750275

[nominal.fs]
write0_ns = 0.8530375656525706
write0_margin_mv = 412.6105240417165
write0_held_mv = 799.9999843183491
write1_ns = 0.8097969801326599
write1_margin_mv = 397.10616838418736
write1_held_mv = 796.231679071821
margin_mv = 397.10616838418736
read0_ns = 7.552546918085369
read_held0_mv = 799.9999843186916
read_q0_mv = 48.03370759485033
read_held1_mv = 796.2316787460993
read_q1_mv = 799.9999988312893
halfselect_qb_mv = 121.56158142269263
halfselect_duty_max = 0.9636996518820524
halfselect_held1_mv = 796.2316787514958
snm0_mv = 382.9816062458079
snm1_mv = 104.580941837989
leak_q1_pa = 0.01539588768972866
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06598238016467484

[fault_snm1_mv]
tt = 122.20749482639637
ss = 160.6571880660463
ff = 78.60347523556727
sf = 203.25222832000279
fs = 4.296934050332005e-07
