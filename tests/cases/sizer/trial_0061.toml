# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 61
batch = 3
seed = 1
tier = 1
area_um2 = 6.1640000000000015
width_nm = 5360
height_nm = 1150
deck = 3
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 655
l1 = 320
l2 = 270
l3 = 215
l4 = 265
l5 = 240
w3 = 640
w5 = 740

[violations]
hold_snm0 = -2.82325983780731
hold_snm1 = -0.9468549042536344
read_held0 = -7.999935753453725
read_held1 = -7.981075306858319
write_t0 = 0.96
write_t1 = -0.9850077170501149
halfselect_held1 = -7.981075306947016
halfselect_duty = -0.7946442132294174
write_read_16x2 = 0.1391709619341971

[nominal]

[nominal.tt]
write0_ns = 0.24701217955728616
write0_margin_mv = 417.7410009810755
write0_held_mv = 799.9995869966289
write1_ns = 0.6236566301985391
write1_margin_mv = 424.3164922498004
write1_held_mv = 799.8529210780656
margin_mv = 417.7410009810755
read0_ns = 1.7596844089697612
read_held0_mv = 799.9995870276202
read_q0_mv = 76.08399957701009
read_held1_mv = 799.8529208906841
read_q1_mv = 799.9998029074658
halfselect_qb_mv = 80.69323199925633
halfselect_duty_max = 0.9996417816728354
halfselect_held1_mv = 799.852921009629
snm0_mv = 456.2449445576746
snm1_mv = 235.2640348875698
leak_q1_pa = 0.32503318612986387
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 10.534330812695021

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = 86.08290380658029
write0_held_mv = 799.9995813217345
write1_ns = 0.6263012842869387
write1_margin_mv = 423.6919648807642
write1_held_mv = 799.6582269821683
margin_mv = 86.08290380658029
read0_ns = 42.125000000000014
read_held0_mv = 799.9995813449094
read_q0_mv = 61.39800371545079
read_held1_mv = 799.6582267358075
read_q1_mv = 799.9998158087702
halfselect_qb_mv = 80.36548107615145
halfselect_duty_max = 0.9994487315416336
halfselect_held1_mv = 799.6582268537413
snm0_mv = 439.286000549758
snm1_mv = 232.384910946987
leak_q1_pa = 0.10836991026774712
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 16.435411733754275

[nominal.ff]
write0_ns = 0.17286637459603504
write0_margin_mv = 416.6466736824766
write0_held_mv = 799.99956553931
write1_ns = 0.5703374613611203
write1_margin_mv = 409.9181048934948
write1_held_mv = 799.8399858139846
margin_mv = 409.9181048934948
read0_ns = 1.2899021275226232
read_held0_mv = 799.9995655756588
read_q0_mv = 88.75481222818435
read_held1_mv = 799.8399856290799
read_q1_mv = 799.9997705175799
halfselect_qb_mv = 81.66522248693519
halfselect_duty_max = 0.9993658112362027
halfselect_held1_mv = 799.8399857602453
snm0_mv = 469.29983560153426
snm1_mv = 231.26575738488563
leak_q1_pa = 0.9753101104514883
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 3.0694903716392012

[nominal.sf]
write0_ns = 0.1384324578779541
write0_margin_mv = 420.60759616562166
write0_held_mv = 799.9935751858626
write1_ns = 0.49187385313213383
write1_margin_mv = 423.21141160725296
write1_held_mv = 799.9625507613655
margin_mv = 420.60759616562166
read0_ns = 5.888494720285237
read_held0_mv = 799.9935753453725
read_q0_mv = 36.496880238965026
read_held1_mv = 799.9625476500833
read_q1_mv = 799.9962650086887
halfselect_qb_mv = 80.76972233961149
halfselect_duty_max = 0.9976006951183081
halfselect_held1_mv = 799.9625501799509
snm0_mv = 342.325983780731
snm1_mv = 182.87030238078322
leak_q1_pa = 1.4976951970280261
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.7773376900676268

[nominal.fs]
write0_ns = 0.4248824821421344
write0_margin_mv = 414.103242442054
write0_held_mv = 799.9999727703149
write1_ns = 0.7496141474942561
write1_margin_mv = 396.5456466057103
write1_held_mv = 798.1075306989445
margin_mv = 396.5456466057103
read0_ns = 2.677074427304433
read_held0_mv = 799.9999727712747
read_q0_mv = 61.900272155183536
read_held1_mv = 798.1075306858319
read_q1_mv = 799.9999881165704
halfselect_qb_mv = 86.65351668169528
halfselect_duty_max = 0.9913644213229418
halfselect_held1_mv = 798.1075306947016
snm0_mv = 447.8537413796862
snm1_mv = 154.68549042536344
leak_q1_pa = 0.07783357292012738
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.3335724773711503

[fault_snm1_mv]
tt = 201.44240554971995
ss = 213.0402915840171
ff = 177.2100576518636
sf = 180.45368303987055
fs = 75.67365738789603
