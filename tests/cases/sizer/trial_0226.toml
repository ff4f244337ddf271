# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 226
batch = 14
seed = 1
tier = 2
area_um2 = 5.7876
width_nm = 5565
height_nm = 1040
deck = 0
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 530
l1 = 185
l2 = 260
l3 = 215
l4 = 190
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 449.0471329023544
misses = 0
mean = 464.40988019143055
sigma = 8.53883361486292

[screen.rows."hold_snm1@ss"]
worst = 211.21633041722765
misses = 0
mean = 227.61835777752904
sigma = 8.075374301070656

[screen.rows."read_held0@ss"]
worst = 799.9997682596893
misses = 0
mean = 799.999848743348
sigma = 4.2253373686298936e-05

[screen.rows."read_held1@ss"]
worst = 798.7373027462069
misses = 0
mean = 799.2911478731595
sigma = 0.21166643760680778

[screen.rows."write_t0@ss"]
worst = 0.5123272713989593
misses = 0
mean = 0.44644470099823047
sigma = 0.03164389500125561

[screen.rows."write_t1@ss"]
worst = 0.8317644077243784
misses = 0
mean = 0.7466634626492041
sigma = 0.030635630475304466

[screen.rows."halfselect_held1@ss"]
worst = 798.7373027959167
misses = 0
mean = 799.2911479268298
sigma = 0.21166643695416382

[screen.rows."halfselect_duty@ss"]
worst = 0.9945269739255309
misses = 0
mean = 0.9965162379667163
sigma = 0.0009630982833654686
edge = 0.9936269431166199

[screen.rows."write_read_16x2@ss"]
worst = 417.41612960791144
misses = 0
mean = 417.68318904663073
sigma = 0.14747303703084774
read0_ns_mean = 3.4658567746583855
read0_ns_sigma = 1.31283064834163
edge = 7.404348719683275

[violations]
hold_snm0 = -3.18214118241608
hold_snm1 = -0.3592982784295657
read_held0 = -7.999964143201845
read_held1 = -7.95283812632805
write_t0 = -0.9892769804434858
write_t1 = -0.9833725660526249
halfselect_held1 = -7.952838127329153
halfselect_duty = -0.3586119384914632
write_read_16x2 = -2.940737127856796

[nominal]

[nominal.tt]
write0_ns = 0.3107073223768868
write0_margin_mv = 418.3938857765998
write0_held_mv = 799.9998000088223
write1_ns = 0.6296265561606873
write1_margin_mv = 428.70000016561914
write1_held_mv = 799.7603145774328
margin_mv = 418.3938857765998
read0_ns = 1.773249560325084
read_held0_mv = 799.9998000212581
read_q0_mv = 74.07166934557746
read_held1_mv = 799.7603145676698
read_q1_mv = 799.9998708929555
halfselect_qb_mv = 92.43045408564691
halfselect_duty_max = 0.998059194535017
halfselect_held1_mv = 799.7603146630884
snm0_mv = 472.4772835054905
snm1_mv = 216.06122458592557
leak_q1_pa = 0.2574685256662157
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 8.344559075703483

[nominal.ss]
write0_ns = 0.43742800781227587
write0_margin_mv = 417.70586730041845
write0_held_mv = 799.9998602848359
write1_ns = 0.7445192229884299
write1_margin_mv = 428.7909097172946
write1_held_mv = 799.3106249433805
margin_mv = 417.70586730041845
read0_ns = 2.93151323098904
read_held0_mv = 799.9998602944904
read_q0_mv = 69.38809411455438
read_held1_mv = 799.3106242996039
read_q1_mv = 799.9999335927475
halfselect_qb_mv = 90.8698516050879
halfselect_duty_max = 0.9966555181890726
halfselect_held1_mv = 799.310624349808
snm0_mv = 465.7247957519191
snm1_mv = 227.24008820256233
leak_q1_pa = 0.05113834702918929
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 7.757697368421053

[nominal.ff]
write0_ns = 0.22044576394145565
write0_margin_mv = 416.9259325763113
write0_held_mv = 799.9996945160755
write1_ns = 0.567819032288071
write1_margin_mv = 409.20768295448784
write1_held_mv = 799.780208092582
margin_mv = 409.20768295448784
read0_ns = 1.2479693336773465
read_held0_mv = 799.9996945350363
read_q0_mv = 79.950945215394
read_held1_mv = 799.7802079732837
read_q1_mv = 799.9997211048745
halfselect_qb_mv = 96.58661669663688
halfselect_duty_max = 0.9977073930203915
halfselect_held1_mv = 799.7802081784748
snm0_mv = 477.010434409268
snm1_mv = 197.9209256902694
leak_q1_pa = 1.3497991786792785
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 4.248078764349128

[nominal.sf]
write0_ns = 0.1861242144919295
write0_margin_mv = 416.47863924522215
write0_held_mv = 799.9964142467883
write1_ns = 0.5448123333925992
write1_margin_mv = 428.2507236141068
write1_held_mv = 799.9550683437135
margin_mv = 416.47863924522215
read0_ns = 1.1285692487327026
read_held0_mv = 799.9964143201845
read_q0_mv = 36.77683500930178
read_held1_mv = 799.9550664113
read_q1_mv = 799.9956309977881
halfselect_qb_mv = 92.17378191288095
halfselect_duty_max = 0.9959409022703767
halfselect_held1_mv = 799.9550700568018
snm0_mv = 378.214118241608
snm1_mv = 183.24559275490944
leak_q1_pa = 2.256368702990841
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.184227774744077

[nominal.fs]
write0_ns = 0.5361509778257112
write0_margin_mv = 414.49777949315916
write0_held_mv = 799.999988493192
write1_ns = 0.8313716973687519
write1_margin_mv = 394.0737127856796
write1_held_mv = 795.2838127459545
margin_mv = 394.0737127856796
read0_ns = 3.5367968747613077
read_held0_mv = 799.9999884936615
read_q0_mv = 71.87316612350376
read_held1_mv = 795.283812632805
read_q1_mv = 799.9999951076481
halfselect_qb_mv = 144.8424831081082
halfselect_duty_max = 0.9477611938491464
halfselect_held1_mv = 795.2838127329153
snm0_mv = 418.0498208334005
snm1_mv = 95.92982784295657
leak_q1_pa = 0.040763833281109996
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.17470215415497278

[fault_snm1_mv]
tt = 151.8841220516995
ss = 153.34532431835154
ff = 144.09374341612082
sf = 179.08794671311944
fs = 6.820705378697681e-07
