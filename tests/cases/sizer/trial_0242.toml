# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 242
batch = 15
seed = 1
tier = 2
area_um2 = 5.78335
width_nm = 5405
height_nm = 1070
deck = 0
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 195
w3 = 445
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 429.56181364302313
misses = 0
mean = 447.02049103264125
sigma = 9.245629959067166

[screen.rows."hold_snm1@ss"]
worst = 222.1612137805857
misses = 0
mean = 248.58055617239705
sigma = 9.62993379479724

[screen.rows."read_held0@ss"]
worst = 799.9997097375493
misses = 0
mean = 799.9998264599261
sigma = 4.9636760461884535e-05

[screen.rows."read_held1@ss"]
worst = 799.3598288688173
misses = 0
mean = 799.5804925780424
sigma = 0.10380334104681499

[screen.rows."write_t0@ss"]
worst = 0.7764825187896331
misses = 0
mean = 0.6182752224401659
sigma = 0.07218634303885309

[screen.rows."write_t1@ss"]
worst = 0.7557085648502522
misses = 0
mean = 0.7213528176710989
sigma = 0.022189696129254387

[screen.rows."halfselect_held1@ss"]
worst = 799.3598288899559
misses = 0
mean = 799.5804925909505
sigma = 0.10380334068774483

[screen.rows."halfselect_duty@ss"]
worst = 0.9982568267732859
misses = 0
mean = 0.9996102747973055
sigma = 0.0005054931794385109
edge = 0.9980937952589899

[screen.rows."write_read_16x2@ss"]
worst = 416.2209986171092
misses = 0
mean = 417.0804600703098
sigma = 0.39550452206727604
read0_ns_mean = 5.824173513597533
read0_ns_sigma = 2.1974284768495562
edge = 12.416458944146203

[violations]
hold_snm0 = -3.077952767719452
hold_snm1 = -0.45530916843342367
read_held0 = -7.999974890974353
read_held1 = -7.9662903656036805
write_t0 = -0.9825790106308793
write_t1 = -0.9846159982082304
halfselect_held1 = -7.966290365625011
halfselect_duty = -0.5135459238141771
write_read_16x2 = -2.972677209617382

[nominal]

[nominal.tt]
write0_ns = 0.4289446304699336
write0_margin_mv = 418.6860824478816
write0_held_mv = 799.999820986436
write1_ns = 0.6289819599397077
write1_margin_mv = 424.6250385351201
write1_held_mv = 799.8244205864138
margin_mv = 418.6860824478816
read0_ns = 3.448473379293759
read_held0_mv = 799.9998209917998
read_q0_mv = 50.38757471740269
read_held1_mv = 799.8244205578224
read_q1_mv = 799.9999879883995
halfselect_qb_mv = 81.685570586195
halfselect_duty_max = 0.9993422776460648
halfselect_held1_mv = 799.8244205646627
snm0_mv = 444.27984996293344
snm1_mv = 232.4951928483873
leak_q1_pa = 0.027022438106594215
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 0.8757607274873856

[nominal.ss]
write0_ns = 0.6021147426284319
write0_margin_mv = 417.0860932529643
write0_held_mv = 799.9998171331496
write1_ns = 0.7134051040129492
write1_margin_mv = 423.8077830516939
write1_held_mv = 799.6344292909563
margin_mv = 417.0860932529643
read0_ns = 4.901187922469305
read_held0_mv = 799.9998171394077
read_q0_mv = 49.415812159546604
read_held1_mv = 799.6344290444886
read_q1_mv = 799.9999794694726
halfselect_qb_mv = 81.21717534410539
halfselect_duty_max = 0.9996673315763474
halfselect_held1_mv = 799.6344290547058
snm0_mv = 447.2302804357173
snm1_mv = 251.11906965066666
leak_q1_pa = 0.017863098153436674
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.7098355263157896

[nominal.ff]
write0_ns = 0.3244406464356828
write0_margin_mv = 418.67187995017053
write0_held_mv = 799.9998107915096
write1_ns = 0.5863724422809753
write1_margin_mv = 410.47246758358216
write1_held_mv = 799.777030133164
margin_mv = 410.47246758358216
read0_ns = 2.449473803987871
read_held0_mv = 799.9998107962882
read_q0_mv = 51.0714994632851
read_held1_mv = 799.7770301248976
read_q1_mv = 799.9999920503358
halfselect_qb_mv = 83.29822559963803
halfselect_duty_max = 0.9983207834884524
halfselect_held1_mv = 799.7770301294261
snm0_mv = 433.8636355578618
snm1_mv = 201.46700365855557
leak_q1_pa = 0.04423913492479503
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13922995869855403

[nominal.sf]
write0_ns = 0.24666102536369117
write0_margin_mv = 418.8991367289657
write0_held_mv = 799.9974890462701
write1_ns = 0.5647982254957782
write1_margin_mv = 423.77594108596463
write1_held_mv = 799.9628542373182
margin_mv = 418.8991367289657
read0_ns = 1.6796164980893593
read_held0_mv = 799.9974890974353
read_q0_mv = 37.36751575107347
read_held1_mv = 799.9628539292482
read_q1_mv = 799.9996253016294
halfselect_qb_mv = 81.55345651164339
halfselect_duty_max = 0.9993710359558463
halfselect_held1_mv = 799.9628541855827
snm0_mv = 389.1578155529366
snm1_mv = 224.59643982207342
leak_q1_pa = 0.14904050216202336
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2763818731759258

[nominal.fs]
write0_ns = 0.8710494684560359
write0_margin_mv = 411.7966922277604
write0_held_mv = 799.9999869186865
write1_ns = 0.7692000895884803
write1_margin_mv = 397.26772096173823
write1_held_mv = 796.6290365860269
margin_mv = 397.26772096173823
read0_ns = 8.068823138055464
read_held0_mv = 799.99998691895
read_q0_mv = 47.93969037498891
read_held1_mv = 796.629036560368
read_q1_mv = 799.9999992094814
halfselect_qb_mv = 111.58748462484634
halfselect_duty_max = 0.9632545923814178
halfselect_held1_mv = 796.6290365625011
snm0_mv = 367.79527677194517
snm1_mv = 105.53091684334237
leak_q1_pa = 0.014259210132094857
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06111113176265919

[fault_snm1_mv]
tt = 154.9184638784152
ss = 192.98417396723178
ff = 110.41845439991737
sf = 213.60266060602544
fs = 16.021083114996834
