# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 44
batch = 2
seed = 1
tier = 1
area_um2 = 5.9774
width_nm = 4940
height_nm = 1210
deck = 3
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 235
l2 = 185
l3 = 315
l4 = 325
l5 = 260
w3 = 685
w5 = 575

[violations]
hold_snm0 = -2.7635717371067376
hold_snm1 = -0.9311655332737755
read_held0 = -7.999916352000179
read_held1 = -7.982690996522409
write_t0 = 0.96
write_t1 = -0.9847693244544032
halfselect_held1 = -7.9826909966326545
halfselect_duty = -0.8117159334421153
write_read_16x2 = 3.377695073610238

[nominal]

[nominal.tt]
write0_ns = 0.2467258397189589
write0_margin_mv = 413.7828519976031
write0_held_mv = 799.9994421930473
write1_ns = 0.6292803635175375
write1_margin_mv = 423.60626541969214
write1_held_mv = 799.8643353054173
margin_mv = 413.7828519976031
read0_ns = 2.1528744996743256
read_held0_mv = 799.9994422264401
read_q0_mv = 69.20564357723896
read_held1_mv = 799.8643349624892
read_q1_mv = 799.9996102549356
halfselect_qb_mv = 77.62374784512888
halfselect_duty_max = 0.9989498155191541
halfselect_held1_mv = 799.8643352020952
snm0_mv = 457.161026984235
snm1_mv = 214.44660865764703
leak_q1_pa = 0.22749215385662888
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 7.373438933699837

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -237.76950736102376
write0_held_mv = 799.9994848193777
write1_ns = 0.6246357501851776
write1_margin_mv = 423.0356344071056
write1_held_mv = 799.6682149876874
margin_mv = -237.76950736102376
read0_ns = 42.125000000000014
read_held0_mv = 799.9994847345788
read_q0_mv = 51.70278180394144
read_held1_mv = 799.6682150028537
read_q1_mv = 799.9997805456804
halfselect_qb_mv = 77.58158691702005
halfselect_duty_max = 0.9988069189712405
halfselect_held1_mv = 799.6682151464316
snm0_mv = 439.0982590233162
snm1_mv = 219.8241643290749
leak_q1_pa = 0.05607457774945321
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 8.506524545933319

[nominal.ff]
write0_ns = 0.1542889611824627
write0_margin_mv = 412.6638957953931
write0_held_mv = 799.9993780086601
write1_ns = 0.569993785483021
write1_margin_mv = 409.51418159932695
write1_held_mv = 799.8507752643428
margin_mv = 409.51418159932695
read0_ns = 1.306115623087564
read_held0_mv = 799.9993780594347
read_q0_mv = 87.68199206521385
read_held1_mv = 799.8507746605399
read_q1_mv = 799.9992470283212
halfselect_qb_mv = 78.26108974799153
halfselect_duty_max = 0.9987048115581274
halfselect_held1_mv = 799.8507750936108
snm0_mv = 476.48237337527235
snm1_mv = 207.30425916439813
leak_q1_pa = 0.967657878609393
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.04539172438072

[nominal.sf]
write0_ns = 0.1192139654501787
write0_margin_mv = 416.39902239609944
write0_held_mv = 799.9916350143809
write1_ns = 0.4573346404877583
write1_margin_mv = 422.25292136974247
write1_held_mv = 799.9561293813504
margin_mv = 416.39902239609944
read0_ns = 10.396887609591715
read_held0_mv = 799.9916352000179
read_q0_mv = 35.922294468582386
read_held1_mv = 799.9561204263204
read_q1_mv = 799.9887939375944
halfselect_qb_mv = 77.65697575757581
halfselect_duty_max = 0.9937384519726038
halfselect_held1_mv = 799.9561285388636
snm0_mv = 336.35717371067375
snm1_mv = 153.11655332737755
leak_q1_pa = 1.6422259299735082
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.0453566119277835

[nominal.fs]
write0_ns = 0.5510252232149462
write0_margin_mv = 408.6110644768688
write0_held_mv = 799.9999631436415
write1_ns = 0.761533777279837
write1_margin_mv = 396.33340762065717
write1_held_mv = 798.269100387171
margin_mv = 396.33340762065717
read0_ns = 4.25013870146455
read_held0_mv = 799.9999631444225
read_q0_mv = 47.28080271593516
read_held1_mv = 798.2690996522409
read_q1_mv = 799.9999841235876
halfselect_qb_mv = 82.58258527827654
halfselect_duty_max = 0.9930715933442116
halfselect_held1_mv = 798.2690996632655
snm0_mv = 476.21106800230547
snm1_mv = 160.73484362410923
leak_q1_pa = 0.037173246688959834
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.15931392488804366

[fault_snm1_mv]
tt = 200.70544507722164
ss = 210.24864326081135
ff = 187.76915940434418
sf = 152.0196392300175
fs = 99.68239694966124
