# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 261
batch = 16
seed = 1
tier = 2
area_um2 = 6.03985
width_nm = 5345
height_nm = 1130
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 260
l3 = 305
l4 = 195
l5 = 195
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 456.1650938691818
misses = 0
mean = 476.1109295629987
sigma = 10.44470488926134

[screen.rows."hold_snm1@ss"]
worst = 189.15997601102163
misses = 0
mean = 217.0064962252555
sigma = 10.999508876642892

[screen.rows."read_held0@ss"]
worst = 799.9997760416001
misses = 0
mean = 799.9998823817582
sigma = 3.986846572824238e-05

[screen.rows."read_held1@ss"]
worst = 798.6062612743143
misses = 0
mean = 799.1757542712014
sigma = 0.2598978839598599

[screen.rows."write_t0@ss"]
worst = 0.9062579713314189
misses = 0
mean = 0.6698032521308358
sigma = 0.10702066543629589

[screen.rows."write_t1@ss"]
worst = 0.8859502530180521
misses = 0
mean = 0.80448150142972
sigma = 0.045746409348825144

[screen.rows."halfselect_held1@ss"]
worst = 798.6062613793265
misses = 0
mean = 799.1757543264513
sigma = 0.2598978819602409

[screen.rows."halfselect_duty@ss"]
worst = 0.990592141635716
misses = 0
mean = 0.9956007211779555
sigma = 0.0018387961867894537
edge = 0.9900843326175871

[screen.rows."write_read_16x2@ss"]
worst = 415.9211271195982
misses = 0
mean = 416.82157636820006
sigma = 0.43391821233901395
read0_ns_mean = 7.16895009637721
read0_ns_sigma = 2.7088639451609686
edge = 15.295541931860114

[violations]
hold_snm0 = -3.2753336010911505
hold_snm1 = -0.2604369584448209
read_held0 = -7.999969080263843
read_held1 = -7.9457106879748505
write_t0 = -0.9825769431263152
write_t1 = -0.9823167912651605
halfselect_held1 = -7.945710699220706
halfselect_duty = -0.18025803095102266
write_read_16x2 = -2.959064869824864

[nominal]

[nominal.tt]
write0_ns = 0.4310138564596695
write0_margin_mv = 418.4344415389687
write0_held_mv = 799.9998241988554
write1_ns = 0.6467441333122537
write1_margin_mv = 427.2650739912528
write1_held_mv = 799.7561069001425
margin_mv = 418.4344415389687
read0_ns = 3.464857995242653
read_held0_mv = 799.9998242065652
read_q0_mv = 63.35339421361269
read_held1_mv = 799.7561065125623
read_q1_mv = 799.9999044978714
halfselect_qb_mv = 91.0337227369512
halfselect_duty_max = 0.997416665777564
halfselect_held1_mv = 799.7561065902867
snm0_mv = 487.463381891845
snm1_mv = 205.08877900427066
leak_q1_pa = 0.06370697729337031
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.0647441631300913

[nominal.ss]
write0_ns = 0.637745620770632
write0_margin_mv = 416.82993827624216
write0_held_mv = 799.9998749318628
write1_ns = 0.7794207915512459
write1_margin_mv = 426.8648770947383
write1_held_mv = 799.315297167661
margin_mv = 416.82993827624216
read0_ns = 5.961071545642326
read_held0_mv = 799.999874938552
read_q0_mv = 59.67544380880348
read_held1_mv = 799.3152972175209
read_q1_mv = 799.9999526711291
halfselect_qb_mv = 90.0465626892793
halfselect_duty_max = 0.9960541147738695
halfselect_held1_mv = 799.3152972588606
snm0_mv = 475.38844426160324
snm1_mv = 220.27155415716604
leak_q1_pa = 0.01529864937994341
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.320197561375554

[nominal.ff]
write0_ns = 0.30000928462460763
write0_margin_mv = 418.07777489650255
write0_held_mv = 799.9997361839448
write1_ns = 0.5893121543815312
write1_margin_mv = 410.37463750670435
write1_held_mv = 799.7636583612982
margin_mv = 410.37463750670435
read0_ns = 2.2452299410838634
read_held0_mv = 799.9997361953809
read_q0_mv = 67.13597081366196
read_held1_mv = 799.763658181264
read_q1_mv = 799.9997130450813
halfselect_qb_mv = 94.82310531053112
halfselect_duty_max = 0.9964913185685873
halfselect_held1_mv = 799.7636584118778
snm0_mv = 498.8403821922496
snm1_mv = 184.05204958472353
leak_q1_pa = 0.4155435885893533
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 1.3077896990081914

[nominal.sf]
write0_ns = 0.24771494804922156
write0_margin_mv = 417.98234325569786
write0_held_mv = 799.9969079160207
write1_ns = 0.5686313656043893
write1_margin_mv = 426.4719423033405
write1_held_mv = 799.9558903559696
margin_mv = 417.98234325569786
read0_ns = 1.7126006251679229
read_held0_mv = 799.9969080263843
read_q0_mv = 49.60859033357074
read_held1_mv = 799.9558892094593
read_q1_mv = 799.9967788830711
halfselect_qb_mv = 90.68331565842868
halfselect_duty_max = 0.9950490640476346
halfselect_held1_mv = 799.9558923643574
snm0_mv = 387.53336010911505
snm1_mv = 175.62575309922562
leak_q1_pa = 0.5235192854967997
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9708182585967977

[nominal.fs]
write0_ns = 0.8711528436842411
write0_margin_mv = 410.50541974363625
write0_held_mv = 799.9999895250919
write1_ns = 0.8841604367419791
write1_margin_mv = 395.9064869824864
write1_held_mv = 794.5710695800432
margin_mv = 395.9064869824864
read0_ns = 9.451194671675665
read_held0_mv = 799.9999895254268
read_q0_mv = 61.94660609806496
read_held1_mv = 794.571068797485
read_q1_mv = 799.999995503181
halfselect_qb_mv = 183.9227886056973
halfselect_duty_max = 0.9299258030951023
halfselect_held1_mv = 794.5710699220706
snm0_mv = 443.99573972136415
snm1_mv = 86.04369584448209
leak_q1_pa = 0.018118446816795943
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07765049147876332

[fault_snm1_mv]
tt = 147.39668348776922
ss = 155.58723299984698
ff = 134.65278738108694
sf = 172.01373417717616
fs = 7.672709771032596e-07
