# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 18
batch = 1
seed = 1
tier = 1
area_um2 = 4.712400000000001
width_nm = 4620
height_nm = 1020
deck = 0
place = 2
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 445
l1 = 170
l2 = 155
l3 = 170
l4 = 195
l5 = 295
w3 = 855
w5 = 425

[violations]
hold_snm0 = -2.6232057920421075
hold_snm1 = -0.7618856884722175
read_held0 = -7.999873136722374
read_held1 = -7.9697823536111
write_t0 = 0.96
write_t1 = -0.982161924804765
halfselect_held1 = -7.969782353616824
halfselect_duty = -0.7644951408207412
write_read_16x2 = 4.581421944001352

[nominal]

[nominal.tt]
write0_ns = 0.5518732532377904
write0_margin_mv = 413.8607810046074
write0_held_mv = 799.9994477649723
write1_ns = 0.6433267716801936
write1_margin_mv = 425.05422124847956
write1_held_mv = 799.7869195093256
margin_mv = 413.8607810046074
read0_ns = 5.7118723696562625
read_held0_mv = 799.9994477832607
read_q0_mv = 52.3892486994475
read_held1_mv = 799.7869195087718
read_q1_mv = 799.9999979169846
halfselect_qb_mv = 90.52897523866356
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.786919510023
snm0_mv = 404.10958439910786
snm1_mv = 279.0203008328036
leak_q1_pa = 0.011398217439340108
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.36943718197408

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -358.1421944001353
write0_held_mv = 799.9996773392302
write1_ns = 0.6395048860453301
write1_margin_mv = 424.69421581079735
write1_held_mv = 799.2913205530235
margin_mv = -358.1421944001353
read0_ns = 42.125000000000014
read_held0_mv = 799.9996772292118
read_q0_mv = 48.22825953037329
read_held1_mv = 799.2913205073197
read_q1_mv = 799.9999983829586
halfselect_qb_mv = 89.2299832495813
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.2913205075321
snm0_mv = 394.8986547076044
snm1_mv = 283.5285389289704
leak_q1_pa = 0.005139768818884782
peer_leak_pa = 0.00659021448523589
leak_ratio_q1 = 0.77990918662806

[nominal.ff]
write0_ns = 0.34897800444268334
write0_margin_mv = 413.3454642823042
write0_held_mv = 799.999016278818
write1_ns = 0.5829091427127366
write1_margin_mv = 408.6731804476823
write1_held_mv = 799.8376132452695
margin_mv = 408.6731804476823
read0_ns = 2.696579474119389
read_held0_mv = 799.9990163171623
read_q0_mv = 61.34998658321614
read_held1_mv = 799.8376132410075
read_q1_mv = 799.9999901119666
halfselect_qb_mv = 94.25558340016045
halfselect_duty_max = 0.9998933216556907
halfselect_held1_mv = 799.8376132478224
snm0_mv = 402.3905147774619
snm1_mv = 270.20587279813236
leak_q1_pa = 0.10117362676809183
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.3184131650711238

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -2.548430785294098
write0_held_mv = 799.9873153300348
write1_ns = 0.41975234412153384
write1_margin_mv = 424.1695833588618
write1_held_mv = 799.9636393886755
margin_mv = -2.548430785294098
read0_ns = 42.125000000000014
read_held0_mv = 799.9873136722374
read_q0_mv = 48.48196055715209
read_held1_mv = 799.9636393267423
read_q1_mv = 799.9998900319056
halfselect_qb_mv = 90.60391902282846
halfselect_duty_max = 0.9996351953595877
halfselect_held1_mv = 799.9636394196189
snm0_mv = 322.32057920421073
snm1_mv = 251.17606095664013
leak_q1_pa = 0.12090849155210748
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.22421365261987117

[nominal.fs]
write0_ns = 2.523229475187506
write0_margin_mv = 249.19097497619651
write0_held_mv = 799.9999730444339
write1_ns = 0.8919037597617461
write1_margin_mv = 395.04212254251934
write1_held_mv = 796.9782353608248
margin_mv = 249.19097497619651
read0_ns = 28.554429556296157
read_held0_mv = 799.9999730447138
read_q0_mv = 38.98975406330474
read_held1_mv = 796.97823536111
read_q1_mv = 799.9999998021001
halfselect_qb_mv = 104.98684210526324
halfselect_duty_max = 0.9883495140820742
halfselect_held1_mv = 796.9782353616824
snm0_mv = 323.7305329336031
snm1_mv = 136.18856884722175
leak_q1_pa = 0.006499575183616102
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.027855324052562126

[fault_snm1_mv]
tt = 162.31002352176682
ss = 133.011971918879
ff = 177.12626595084362
sf = 242.72595143014541
fs = 6.880583209748275e-07
