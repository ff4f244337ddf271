# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 260
batch = 16
seed = 1
tier = 2
area_um2 = 5.6857500000000005
width_nm = 5415
height_nm = 1050
deck = 0
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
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
worst = 431.2468397233056
misses = 0
mean = 449.183462249338
sigma = 9.1354167241418

[screen.rows."hold_snm1@ss"]
worst = 215.35754821011466
misses = 0
mean = 242.67768981008817
sigma = 9.825108166154822

[screen.rows."read_held0@ss"]
worst = 799.9996752248663
misses = 0
mean = 799.9998146449904
sigma = 5.653577073550111e-05

[screen.rows."read_held1@ss"]
worst = 799.1798430329167
misses = 0
mean = 799.4816233761754
sigma = 0.14045289411995165

[screen.rows."write_t0@ss"]
worst = 0.7706141967450169
misses = 0
mean = 0.6250913341806331
sigma = 0.06720617481782984

[screen.rows."write_t1@ss"]
worst = 0.7792955876157492
misses = 0
mean = 0.7337799327112293
sigma = 0.024273589294589986

[screen.rows."halfselect_held1@ss"]
worst = 799.179843062234
misses = 0
mean = 799.4816233500566
sigma = 0.14045296512372896

[screen.rows."halfselect_duty@ss"]
worst = 0.9993531694635749
misses = 0
mean = 0.999957968480885
sigma = 0.00014846761464033085
edge = 0.999512565636964

[screen.rows."write_read_16x2@ss"]
worst = 416.88472248516683
misses = 0
mean = 417.7702552251913
sigma = 0.40474759301748725
read0_ns_mean = 5.940208503677779
read0_ns_sigma = 2.5325876686008524
edge = 13.537971509480336

[violations]
hold_snm0 = -3.1616091101460793
hold_snm1 = -0.4476154179459611
read_held0 = -7.999960162345036
read_held1 = -7.962316789115273
write_t0 = -0.9829457803591075
write_t1 = -0.9838939847996084
halfselect_held1 = -7.962316789156929
halfselect_duty = -0.5249317893236871
write_read_16x2 = -2.971061778186611

[nominal]

[nominal.tt]
write0_ns = 0.4353774528428289
write0_margin_mv = 419.4138941432307
write0_held_mv = 799.9997512151621
write1_ns = 0.6280120040271413
write1_margin_mv = 424.8384731232614
write1_held_mv = 799.8238291739182
margin_mv = 419.4138941432307
read0_ns = 3.3851395775258197
read_held0_mv = 799.9997512228255
read_q0_mv = 51.273441539608584
read_held1_mv = 799.8238291487933
read_q1_mv = 799.9999848125951
halfselect_qb_mv = 90.51721692538025
halfselect_duty_max = 0.9994458602741361
halfselect_held1_mv = 799.823829158492
snm0_mv = 447.7083843972591
snm1_mv = 232.08462594761644
leak_q1_pa = 0.02702504019180818
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8758819891490738

[nominal.ss]
write0_ns = 0.6090487865261736
write0_margin_mv = 417.77275365648865
write0_held_mv = 799.9998037785831
write1_ns = 0.7253796136940309
write1_margin_mv = 424.0472714676586
write1_held_mv = 799.5554772096002
margin_mv = 417.77275365648865
read0_ns = 4.877066048639719
read_held0_mv = 799.9998037846714
read_q0_mv = 50.126855334996286
read_held1_mv = 799.5554773816675
read_q1_mv = 799.9999761032832
halfselect_qb_mv = 88.2667944093779
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5554773963239
snm0_mv = 449.1088384580627
snm1_mv = 245.4109632068095
leak_q1_pa = 0.017885215877755378
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7124769797421733

[nominal.ff]
write0_ns = 0.32521130254067465
write0_margin_mv = 419.40714851075256
write0_held_mv = 799.9996643449903
write1_ns = 0.5832719424127362
write1_margin_mv = 410.40026565582457
write1_held_mv = 799.7958616049683
margin_mv = 410.40026565582457
read0_ns = 2.4008403456516874
read_held0_mv = 799.9996643537903
read_q0_mv = 52.084380057150824
read_held1_mv = 799.7958616120027
read_q1_mv = 799.9999894604758
halfselect_qb_mv = 94.20527146508745
halfselect_duty_max = 0.9987043170258403
halfselect_held1_mv = 799.7958616199307
snm0_mv = 441.19223230030894
snm1_mv = 208.21970751095859
leak_q1_pa = 0.04425192851043036
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13926941496213316

[nominal.sf]
write0_ns = 0.25237578358088086
write0_margin_mv = 419.63296491051995
write0_held_mv = 799.9960161533346
write1_ns = 0.5576442621298412
write1_margin_mv = 424.0421601942258
write1_held_mv = 799.9672531681133
margin_mv = 419.63296491051995
read0_ns = 1.6866172861070368
read_held0_mv = 799.9960162345036
read_q0_mv = 37.399356255266774
read_held1_mv = 799.9672529007155
read_q1_mv = 799.9995663321407
halfselect_qb_mv = 90.5876178599945
halfselect_duty_max = 0.9990062797442079
halfselect_held1_mv = 799.9672532687003
snm0_mv = 376.1609110146079
snm1_mv = 220.549240996358
leak_q1_pa = 0.14901795075683566
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2763400536737226

[nominal.fs]
write0_ns = 0.8527109820446235
write0_margin_mv = 412.547711501195
write0_held_mv = 799.9999842986153
write1_ns = 0.805300760019577
write1_margin_mv = 397.1061778186611
write1_held_mv = 796.2316792287737
margin_mv = 397.1061778186611
read0_ns = 7.813232847870822
read_held0_mv = 799.9999842989661
read_q0_mv = 49.79969001300948
read_held1_mv = 796.2316789115273
read_q1_mv = 799.9999989892168
halfselect_qb_mv = 121.65226337448568
halfselect_duty_max = 0.9643931789323688
halfselect_held1_mv = 796.2316789156929
snm0_mv = 379.63591697686087
snm1_mv = 104.76154179459611
leak_q1_pa = 0.014441572937506919
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06189245952827909

[fault_snm1_mv]
tt = 122.36826724257169
ss = 160.90939300002734
ff = 78.74029449124
sf = 203.64193274163625
fs = 4.494624391804879e-07
