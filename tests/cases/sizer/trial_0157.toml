# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 157
batch = 9
seed = 1
tier = 2
area_um2 = 6.210000000000001
width_nm = 5400
height_nm = 1150
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 650
l1 = 200
l2 = 245
l3 = 340
l4 = 190
l5 = 195
w3 = 625
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 453.7767717440916
misses = 0
mean = 475.0995042145514
sigma = 10.036117691104009

[screen.rows."hold_snm1@ss"]
worst = 190.17089718536468
misses = 0
mean = 213.3263649907297
sigma = 9.253547675812415

[screen.rows."read_held0@ss"]
worst = 799.9997061611368
misses = 0
mean = 799.9998378752039
sigma = 5.173680207125175e-05

[screen.rows."read_held1@ss"]
worst = 798.9959069584755
misses = 0
mean = 799.3819942458593
sigma = 0.1782071652576586

[screen.rows."write_t0@ss"]
worst = 0.8402922684732772
misses = 0
mean = 0.6426911378512132
sigma = 0.089020378691207

[screen.rows."write_t1@ss"]
worst = 0.8434354680521778
misses = 0
mean = 0.7688886951137791
sigma = 0.036237106601980575

[screen.rows."halfselect_held1@ss"]
worst = 798.9959071878363
misses = 0
mean = 799.3819943827413
sigma = 0.17820715986498836

[screen.rows."halfselect_duty@ss"]
worst = 0.9944378221407533
misses = 0
mean = 0.9974320779632156
sigma = 0.0010962731294024341
edge = 0.9941432585750083

[screen.rows."write_read_16x2@ss"]
worst = 415.37503737623683
misses = 0
mean = 416.17135548812547
sigma = 0.37693892776901844
read0_ns_mean = 6.243688232326813
read0_ns_sigma = 2.675995965133903
edge = 14.27167612772852

[violations]
hold_snm0 = -3.2105425072474567
hold_snm1 = -0.34505294318329677
read_held0 = -7.999961701347212
read_held1 = -7.956169592507337
write_t0 = -0.9820936226820507
write_t1 = -0.9827407281722234
halfselect_held1 = -7.956169593603068
halfselect_duty = -0.36160074821114496
write_read_16x2 = -2.971862966267693

[nominal]

[nominal.tt]
write0_ns = 0.43944971457562865
write0_margin_mv = 417.75530656603826
write0_held_mv = 799.9997718809258
write1_ns = 0.640787437376602
write1_margin_mv = 425.36161874430167
write1_held_mv = 799.7997332875776
margin_mv = 417.75530656603826
read0_ns = 3.4748278093791356
read_held0_mv = 799.9997718881734
read_q0_mv = 53.2352170132144
read_held1_mv = 799.7997327403438
read_q1_mv = 799.9999010003135
halfselect_qb_mv = 92.04285780690752
halfselect_duty_max = 0.9982071705162525
halfselect_held1_mv = 799.7997328245547
snm0_mv = 485.35714255151345
snm1_mv = 208.31247629798133
leak_q1_pa = 0.05111343154682108
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.6565871420622393

[nominal.ss]
write0_ns = 0.6181219806311962
write0_margin_mv = 416.17673267930536
write0_held_mv = 799.9998279151463
write1_ns = 0.7513366446421941
write1_margin_mv = 424.62242438064425
write1_held_mv = 799.476519585853
margin_mv = 416.17673267930536
read0_ns = 5.085472557157047
read_held0_mv = 799.9998279210607
read_q0_mv = 50.60492977829356
read_held1_mv = 799.476518605232
read_q1_mv = 799.9998649061085
halfselect_qb_mv = 89.87934378535645
halfselect_duty_max = 0.9976097345352173
halfselect_held1_mv = 799.4765187120712
snm0_mv = 473.7696633967321
snm1_mv = 215.41979509146728
leak_q1_pa = 0.03123694191893407
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 4.738650273222915

[nominal.ff]
write0_ns = 0.31801503233775996
write0_margin_mv = 417.6602820622825
write0_held_mv = 799.9996786417121
write1_ns = 0.5900666528210934
write1_margin_mv = 410.75612697316035
write1_held_mv = 799.7823682957098
margin_mv = 410.75612697316035
read0_ns = 2.417559899367305
read_held0_mv = 799.9996786516152
read_q0_mv = 56.52874980432071
read_held1_mv = 799.7823681099658
read_q1_mv = 799.9999180395644
halfselect_qb_mv = 96.19008182456577
halfselect_duty_max = 0.9974154029041529
halfselect_held1_mv = 799.7823681856657
snm0_mv = 493.78208911141735
snm1_mv = 192.03054770280835
leak_q1_pa = 0.09087523953269948
peer_leak_pa = 0.3177429023018541
leak_ratio_q1 = 0.28600242168861567

[nominal.sf]
write0_ns = 0.24733079787181467
write0_margin_mv = 417.76103975572045
write0_held_mv = 799.9961700312873
write1_ns = 0.5657846409155951
write1_margin_mv = 424.3881667344246
write1_held_mv = 799.9623826985539
margin_mv = 417.76103975572045
read0_ns = 1.7514778626979108
read_held0_mv = 799.9961701347212
read_q0_mv = 43.06739134168278
read_held1_mv = 799.9623810123045
read_q1_mv = 799.9975477801531
halfselect_qb_mv = 92.01395586730973
halfselect_duty_max = 0.9955011503770947
halfselect_held1_mv = 799.96238350544
snm0_mv = 381.05425072474566
snm1_mv = 179.04865812657883
leak_q1_pa = 0.30219034314678844
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5603841364127307

[nominal.fs]
write0_ns = 0.8953188658974618
write0_margin_mv = 410.8362139346594
write0_held_mv = 799.9999863468485
write1_ns = 0.8629635913888336
write1_margin_mv = 397.1862966267693
write1_held_mv = 795.6169623686094
margin_mv = 397.1862966267693
read0_ns = 8.132968530401158
read_held0_mv = 799.999986347083
read_q0_mv = 47.298187371375256
read_held1_mv = 795.6169592507337
read_q1_mv = 799.9999939851169
halfselect_qb_mv = 136.5105348460293
halfselect_duty_max = 0.9480600748211145
halfselect_held1_mv = 795.6169593603069
snm0_mv = 453.4063170928011
snm1_mv = 94.50529431832967
leak_q1_pa = 0.01865326506074565
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07994256981828227

[fault_snm1_mv]
tt = 128.57783016060492
ss = 163.39509366408058
ff = 85.88157795009263
sf = 172.27877722863613
fs = 3.0538196265389606e-07
