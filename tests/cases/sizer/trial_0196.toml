# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 196
batch = 12
seed = 1
tier = 1
area_um2 = 5.853400000000001
width_nm = 5180
height_nm = 1130
deck = 0
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 680
l1 = 185
l2 = 255
l3 = 285
l4 = 285
l5 = 340
w3 = 440
w5 = 710

[violations]
hold_snm0 = -2.263843860066702
hold_snm1 = -1.0746983836962094
read_held0 = -7.999801078055221
read_held1 = -7.985723844170058
write_t0 = 0.96
write_t1 = -0.9857700609256878
halfselect_held1 = -7.985723844243429
halfselect_duty = -0.8415968128889795
write_read_16x2 = 3.8073380025395624

[nominal]

[nominal.tt]
write0_ns = 0.22878945077062873
write0_margin_mv = 218.13969827514353
write0_held_mv = 799.9986596524462
write1_ns = 0.5625746416560133
write1_margin_mv = 422.8109052402299
write1_held_mv = 799.8843276940233
margin_mv = 218.13969827514353
read0_ns = 32.10801251479927
read_held0_mv = 799.9986597610429
read_q0_mv = 67.74897380353792
read_held1_mv = 799.8843272485377
read_q1_mv = 799.9995873579136
halfselect_qb_mv = 79.52043402220087
halfselect_duty_max = 0.9998819986358285
halfselect_held1_mv = 799.8843274682553
snm0_mv = 396.70356876359307
snm1_mv = 241.7052986812166
leak_q1_pa = 0.35969664746726693
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 11.65720068306875

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -280.73380025395625
write0_held_mv = 799.9987722389671
write1_ns = 0.5113614066137586
write1_margin_mv = 422.10038114224943
write1_held_mv = 799.7320678241623
margin_mv = -280.73380025395625
read0_ns = 42.125000000000014
read_held0_mv = 799.9987706689021
read_q0_mv = 58.79108493216384
read_held1_mv = 799.7320676083193
read_q1_mv = 799.9997947469227
halfselect_qb_mv = 79.13519683441564
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7320677229737
snm0_mv = 388.25232295102194
snm1_mv = 244.11200264685766
leak_q1_pa = 0.081901499471293
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 12.42140919181123

[nominal.ff]
write0_ns = 0.15177777547422622
write0_margin_mv = 415.3574975341141
write0_held_mv = 799.9984689802536
write1_ns = 0.5512005249302376
write1_margin_mv = 409.52229107889195
write1_held_mv = 799.8608340679348
margin_mv = 409.52229107889195
read0_ns = 1.215908754221502
read_held0_mv = 799.9984691083638
read_q0_mv = 75.57585130653857
read_held1_mv = 799.8608332562535
read_q1_mv = 799.9991225413211
halfselect_qb_mv = 80.30811168630257
halfselect_duty_max = 0.9996873419731855
halfselect_held1_mv = 799.8608337006489
snm0_mv = 406.51186354456763
snm1_mv = 238.04653723312018
leak_q1_pa = 1.5943398944812115
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 5.017697348553997

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = 86.85220279142342
write0_held_mv = 799.9801145174059
write1_ns = 0.3646794153062416
write1_margin_mv = 421.6328326483182
write1_held_mv = 799.9599375752947
margin_mv = 86.85220279142342
read0_ns = 42.125000000000014
read_held0_mv = 799.980107805522
read_q0_mv = 23.46125426072147
read_held1_mv = 799.9599272532045
read_q1_mv = 799.9881621421783
halfselect_qb_mv = 79.73922628785769
halfselect_duty_max = 0.996059681288898
halfselect_held1_mv = 799.9599346135874
snm0_mv = 286.3843860066702
snm1_mv = 167.46983836962093
leak_q1_pa = 2.4489060952703756
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.541270621236747

[nominal.fs]
write0_ns = 0.41253834622026453
write0_margin_mv = 413.22740742089405
write0_held_mv = 799.9999081156307
write1_ns = 0.71149695371561
write1_margin_mv = 396.78540904510675
write1_held_mv = 798.5723844487758
margin_mv = 396.78540904510675
read0_ns = 2.8758217473036183
read_held0_mv = 799.9999081206716
read_q0_mv = 66.8637698993288
read_held1_mv = 798.5723844170059
read_q1_mv = 799.9999834126503
halfselect_qb_mv = 81.24169580419587
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.5723844243429
snm0_mv = 431.6416355153411
snm1_mv = 238.40125046704892
leak_q1_pa = 0.05824377438679029
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.24961712029857183

[fault_snm1_mv]
tt = 227.6561835514396
ss = 232.83370074283764
ff = 219.46663361571498
sf = 165.1376751544351
fs = 157.9878658391667
