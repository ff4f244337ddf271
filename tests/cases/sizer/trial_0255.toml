# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 255
batch = 15
seed = 1
tier = 1
area_um2 = 5.79405
width_nm = 5415
height_nm = 1070
deck = 3
place = 3
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 200
l2 = 310
l3 = 200
l4 = 255
l5 = 175
w3 = 470
w5 = 1035

[violations]
hold_snm0 = -3.1628684831937806
hold_snm1 = -0.11503140011654707
read_held0 = -7.999981125231089
read_held1 = -7.932419381486323
write_t0 = -0.983986523551452
write_t1 = -0.9845887380813713
halfselect_held1 = 7.999999899410056
halfselect_duty = 0.1474810140728955
write_read_16x2 = -2.9725654709182554

[nominal]

[nominal.tt]
write0_ns = 0.4250756360634096
write0_margin_mv = 420.5755802871333
write0_held_mv = 799.9998675164245
write1_ns = 0.6293152217623117
write1_margin_mv = 424.687574282503
write1_held_mv = 799.7966738300767
margin_mv = 420.5755802871333
read0_ns = 3.386357111311554
read_held0_mv = 799.9998675203859
read_q0_mv = 51.39339184763695
read_held1_mv = 799.7966738276656
read_q1_mv = 799.9999845334573
halfselect_qb_mv = 81.9426161984045
halfselect_duty_max = 0.9989215414971113
halfselect_held1_mv = 799.7966738371124
snm0_mv = 454.6373562893123
snm1_mv = 206.63358633051783
leak_q1_pa = 0.03334138520827423
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.0805948331599808

[nominal.ss]
write0_ns = 0.6020332155462977
write0_margin_mv = 418.8579376709221
write0_held_mv = 799.9998730572172
write1_ns = 0.7159793570485675
write1_margin_mv = 423.8739706393685
write1_held_mv = 799.619029174196
margin_mv = 418.8579376709221
read0_ns = 4.52002396944556
read_held0_mv = 799.9998730607108
read_q0_mv = 49.3255629590737
read_held1_mv = 799.6190289651784
read_q1_mv = 799.9999748087533
halfselect_qb_mv = 81.28118010437751
halfselect_duty_max = 0.9996664440259337
halfselect_held1_mv = 799.6190289791348
snm0_mv = 464.7194694377864
snm1_mv = 220.28766616530285
leak_q1_pa = 0.02098321516541546
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.182372769875853

[nominal.ff]
write0_ns = 0.31565605058677626
write0_margin_mv = 420.6249228023673
write0_held_mv = 799.9998545008276
write1_ns = 0.5858310600146979
write1_margin_mv = 410.48595656552266
write1_held_mv = 799.6955609457299
margin_mv = 410.48595656552266
read0_ns = 2.4175274299607423
read_held0_mv = 799.9998545046387
read_q0_mv = 53.09528845597125
read_held1_mv = 799.6955609329202
read_q1_mv = 799.9999892003831
halfselect_qb_mv = 84.12259610719768
halfselect_duty_max = 0.9964600801467896
halfselect_held1_mv = 799.6955609394605
snm0_mv = 440.7432740334237
snm1_mv = 178.0579281714784
leak_q1_pa = 0.05903372408966323
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18578964608896228

[nominal.sf]
write0_ns = 0.2544958178572436
write0_margin_mv = 420.94291934710884
write0_held_mv = 799.9981124856844
write1_ns = 0.5667458027987067
write1_margin_mv = 423.84596739719206
write1_held_mv = 799.962571091566
margin_mv = 420.94291934710884
read0_ns = 1.5734574301156243
read_held0_mv = 799.9981125231088
read_q0_mv = 38.518750166625956
read_held1_mv = 799.9625707444378
read_q1_mv = 799.9995737347167
halfselect_qb_mv = 81.5451210236679
halfselect_duty_max = 0.9993516840040684
halfselect_held1_mv = 799.9625710242997
snm0_mv = 412.88952431118474
snm1_mv = 221.6112150157398
leak_q1_pa = 0.17058273196757234
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3163299526554982

[nominal.fs]
write0_ns = 0.8006738224274024
write0_margin_mv = 413.7824064285871
write0_held_mv = 799.9999899410011
write1_ns = 0.7705630959314362
write1_margin_mv = 397.25654709182555
write1_held_mv = 793.2419382843894
margin_mv = 397.25654709182555
read0_ns = 7.296141101286494
read_held0_mv = 799.9999899412298
read_q0_mv = 49.578939658205094
read_held1_mv = 793.2419381486322
read_q1_mv = 799.999998895242
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8971518985927105
halfselect_held1_mv = -799.9999899410055
snm0_mv = 376.28684831937807
snm1_mv = 71.50314001165471
leak_q1_pa = 0.024984354862755964
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1070758136163411

[fault_snm1_mv]
tt = 127.71463318108475
ss = 155.77597952628804
ff = 86.36785284856354
sf = 206.64227424293134
fs = 6.342445795227852e-07
