# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 96
batch = 6
seed = 1
tier = 2
area_um2 = 5.8685
width_nm = 4850
height_nm = 1210
deck = 0
place = 0
refused = "tier 3 screen: write_t0@ss: 2 of 24 copies miss; write_read_16x2@ss: 2 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 525
l1 = 305
l2 = 310
l3 = 340
l4 = 285
l5 = 195
w3 = 640
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 455.1782608533248
misses = 0
mean = 480.69068901775586
sigma = 11.5952817212699

[screen.rows."hold_snm1@ss"]
worst = 192.13348117258698
misses = 0
mean = 213.4293464458144
sigma = 8.547470263399724

[screen.rows."read_held0@ss"]
worst = 799.9996800983615
misses = 0
mean = 799.9998188463053
sigma = 5.825764384690037e-05

[screen.rows."read_held1@ss"]
worst = 799.2239055401237
misses = 0
mean = 799.5134921810454
sigma = 0.13451749113874442

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 2
mean = 8.728759264303363
sigma = 27.49530968240678

[screen.rows."write_t1@ss"]
worst = 0.8317416770598811
misses = 0
mean = 0.7576311139658927
sigma = 0.0346680422539153

[screen.rows."halfselect_held1@ss"]
worst = 799.2239058293605
misses = 0
mean = 799.5134923592565
sigma = 0.13451748398341604

[screen.rows."halfselect_duty@ss"]
worst = 0.9949281485751271
misses = 0
mean = 0.9977062317387512
sigma = 0.0008558325081277569
edge = 0.9951387342143679

[screen.rows."write_read_16x2@ss"]
worst = -131.6939127143545
misses = 2
mean = 360.7700721966981
sigma = 143.82080110235336

[violations]
hold_snm0 = -3.3000245118328673
hold_snm1 = -0.25306507401333517
read_held0 = -7.999970997267717
read_held1 = -7.956095916885256
write_t0 = -0.9849348707110022
write_t1 = -0.9834408430689442
halfselect_held1 = -7.956095924553169
halfselect_duty = -0.1597114810198541
write_read_16x2 = -2.971164629949749

[nominal]

[nominal.tt]
write0_ns = 0.40640103955780305
write0_margin_mv = 418.12854711597964
write0_held_mv = 799.999819869182
write1_ns = 0.6494978658172386
write1_margin_mv = 423.5836213049218
write1_held_mv = 799.8154961586469
margin_mv = 418.12854711597964
read0_ns = 3.7740249258153824
read_held0_mv = 799.9998198763896
read_q0_mv = 60.568905529116726
read_held1_mv = 799.815495751611
read_q1_mv = 799.999759207377
halfselect_qb_mv = 79.74814182402578
halfselect_duty_max = 0.9982130695134401
halfselect_held1_mv = 799.8154958967119
snm0_mv = 501.92620076082164
snm1_mv = 203.64820509298144
leak_q1_pa = 0.11870730979933744
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 3.8475221450530834

[nominal.ss]
write0_ns = 0.5957368090233466
write0_margin_mv = 416.5316661547825
write0_held_mv = 799.9998094600791
write1_ns = 0.7524386470680753
write1_margin_mv = 422.83951102335203
write1_held_mv = 799.5845518313903
margin_mv = 416.5316661547825
read0_ns = 8.107902981316045
read_held0_mv = 799.9998094677464
read_q0_mv = 53.14624873126637
read_held1_mv = 799.5845511810863
read_q1_mv = 799.9997576096564
halfselect_qb_mv = 79.64886095836613
halfselect_duty_max = 0.9979357793927193
halfselect_held1_mv = 799.5845513382897
snm0_mv = 479.35330048972963
snm1_mv = 214.95549940757937
leak_q1_pa = 0.05306387022725588
peer_leak_pa = 0.0065932502513188496
leak_ratio_q1 = 8.048211156044244

[nominal.ff]
write0_ns = 0.2715700476677423
write0_margin_mv = 417.8360341815283
write0_held_mv = 799.999810191225
write1_ns = 0.5938531977406001
write1_margin_mv = 410.08963769061666
write1_held_mv = 799.7676109414608
margin_mv = 410.08963769061666
read0_ns = 2.595272946185574
read_held0_mv = 799.9998101991135
read_q0_mv = 68.34006352604483
read_held1_mv = 799.7676106768936
read_q1_mv = 799.9997257509212
halfselect_qb_mv = 80.95271364925077
halfselect_duty_max = 0.9964499734342098
halfselect_held1_mv = 799.7676108421222
snm0_mv = 516.9694097446854
snm1_mv = 181.34987541138082
leak_q1_pa = 0.29087991070791425
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.9154555824381805

[nominal.sf]
write0_ns = 0.234541005642944
write0_margin_mv = 418.536987603934
write0_held_mv = 799.9970995966781
write1_ns = 0.5788266555039314
write1_margin_mv = 422.3032191630598
write1_held_mv = 799.9572914964792
margin_mv = 418.536987603934
read0_ns = 3.0326081948354613
read_held0_mv = 799.9970997267717
read_q0_mv = 56.26723185041399
read_held1_mv = 799.9572888500574
read_q1_mv = 799.9952075018707
halfselect_qb_mv = 79.45437342304463
halfselect_duty_max = 0.9963535517454147
halfselect_held1_mv = 799.957292294403
snm0_mv = 390.0024511832867
snm1_mv = 171.0367362202374
leak_q1_pa = 0.586028814718629
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 1.0867364186073767

[nominal.fs]
write0_ns = 0.753256464449894
write0_margin_mv = 410.23649265713465
write0_held_mv = 799.9999879059241
write1_ns = 0.8279578465527919
write1_margin_mv = 397.11646299497494
write1_held_mv = 795.6095893958233
margin_mv = 397.11646299497494
read0_ns = 7.752415786861533
read_held0_mv = 799.9999879061502
read_q0_mv = 48.88454154919075
read_held1_mv = 795.6095916885256
read_q1_mv = 799.9999842043266
halfselect_qb_mv = 155.96718602455158
halfselect_duty_max = 0.9278711481019855
halfselect_held1_mv = 795.6095924553168
snm0_mv = 472.47408409972417
snm1_mv = 85.30650740133352
leak_q1_pa = 0.0360472998393307
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1544884380713912

[fault_snm1_mv]
tt = 173.6441074555074
ss = 196.3008860185812
ff = 140.25384354069217
sf = 169.45290923672178
fs = 28.107950270150138
