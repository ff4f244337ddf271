# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 179
batch = 11
seed = 1
tier = 2
area_um2 = 5.90235
width_nm = 5415
height_nm = 1090
deck = 0
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 310
l3 = 215
l4 = 160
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
worst = 427.28772256977135
misses = 0
mean = 445.7883193097504
sigma = 9.193596226169724

[screen.rows."hold_snm1@ss"]
worst = 212.534323421259
misses = 0
mean = 240.67332693427858
sigma = 10.039719694517839

[screen.rows."read_held0@ss"]
worst = 799.9995828679986
misses = 0
mean = 799.99976943465
sigma = 7.345796555734469e-05

[screen.rows."read_held1@ss"]
worst = 799.034554418669
misses = 0
mean = 799.4042540614038
sigma = 0.17096205663901615

[screen.rows."write_t0@ss"]
worst = 0.7601390059161535
misses = 0
mean = 0.6336984787847217
sigma = 0.0598821827349687

[screen.rows."write_t1@ss"]
worst = 0.8377733033951955
misses = 0
mean = 0.7626915148440124
sigma = 0.036045281830173054

[screen.rows."halfselect_held1@ss"]
worst = 799.0345544552538
misses = 0
mean = 799.4042540841947
sigma = 0.17096205549437252

[screen.rows."halfselect_duty@ss"]
worst = 0.9993351055309176
misses = 0
mean = 0.9999131817603484
sigma = 0.0002110892362488816
edge = 0.9992799140516018

[screen.rows."write_read_16x2@ss"]
worst = 417.8277025822921
misses = 0
mean = 418.7475592177364
sigma = 0.41537904566548284
read0_ns_mean = 5.974691601085522
read0_ns_sigma = 2.629108781880463
edge = 13.862017946726912

[violations]
hold_snm0 = -2.980612372229751
hold_snm1 = -0.4807633986750585
read_held0 = -7.999925039958336
read_held1 = -7.961110970131642
write_t0 = -0.9834370960674608
write_t1 = -0.983251923203888
halfselect_held1 = -7.961110970191643
halfselect_duty = -0.5770616391152139
write_read_16x2 = -2.974065266165762

[nominal]

[nominal.tt]
write0_ns = 0.43983516231540776
write0_margin_mv = 420.4287558650811
write0_held_mv = 799.9995877175428
write1_ns = 0.6252406619972533
write1_margin_mv = 424.5373417852005
write1_held_mv = 799.8374358523539
margin_mv = 420.4287558650811
read0_ns = 3.412166551280791
read_held0_mv = 799.9995877300225
read_q0_mv = 51.68764905445866
read_held1_mv = 799.8374358644932
read_q1_mv = 799.9999848216223
halfselect_qb_mv = 103.36214413535065
halfselect_duty_max = 0.9994793469086289
halfselect_held1_mv = 799.8374358780007
snm0_mv = 442.03327488381944
snm1_mv = 235.27138606201956
leak_q1_pa = 0.02701159608486936
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8754954878974446

[nominal.ss]
write0_ns = 0.6183926765143664
write0_margin_mv = 418.74703482297446
write0_held_mv = 799.9997551437573
write1_ns = 0.7471991583459641
write1_margin_mv = 423.7019511444252
write1_held_mv = 799.4948436656757
margin_mv = 418.74703482297446
read0_ns = 4.869758542465462
read_held0_mv = 799.9997551523825
read_q0_mv = 50.33939796175641
read_held1_mv = 799.4948433745259
read_q1_mv = 799.9999760457047
halfselect_qb_mv = 98.43225524475532
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.4948433917832
snm0_mv = 445.5034025161613
snm1_mv = 243.56345161749576
leak_q1_pa = 0.017903647314687632
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7152722967640095

[nominal.ff]
write0_ns = 0.31744626294595335
write0_margin_mv = 420.45307161459084
write0_held_mv = 799.9990868999329
write1_ns = 0.5651161765854908
write1_margin_mv = 410.57028862219715
write1_held_mv = 799.8337320682444
margin_mv = 410.57028862219715
read0_ns = 2.4123687646392824
read_held0_mv = 799.9990869247114
read_q0_mv = 52.74662484395401
read_held1_mv = 799.8337320566263
read_q1_mv = 799.9999894767158
halfselect_qb_mv = 112.03209535948488
halfselect_duty_max = 0.9991482440382242
halfselect_held1_mv = 799.8337320678687
snm0_mv = 433.87287019982296
snm1_mv = 221.75179281926688
leak_q1_pa = 0.04420725938092396
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13912963958824123

[nominal.sf]
write0_ns = 0.2587065638684898
write0_margin_mv = 420.7266092859184
write0_held_mv = 799.9925038456336
write1_ns = 0.5485351188381458
write1_margin_mv = 423.6510872550842
write1_held_mv = 799.9734400250907
margin_mv = 420.7266092859184
read0_ns = 1.6771391499801638
read_held0_mv = 799.9925039958337
read_q0_mv = 37.04258106381758
read_held1_mv = 799.9734398095335
read_q1_mv = 799.9995664548622
halfselect_qb_mv = 103.67464176728149
halfselect_duty_max = 0.9983945498242974
halfselect_held1_mv = 799.9734402885423
snm0_mv = 358.0612372229751
snm1_mv = 220.98812654064255
leak_q1_pa = 0.14898931762438122
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27628695616889776

[nominal.fs]
write0_ns = 0.8281451966269611
write0_margin_mv = 413.5808190986107
write0_held_mv = 799.9999772071577
write1_ns = 0.837403839805603
write1_margin_mv = 397.4065266165762
write1_held_mv = 796.1110920328524
margin_mv = 397.4065266165762
read0_ns = 7.688512617882992
read_held0_mv = 799.9999772076203
read_q0_mv = 52.1267201864975
read_held1_mv = 796.1110970131642
read_q1_mv = 799.9999989862062
halfselect_qb_mv = 130.90343258891653
halfselect_duty_max = 0.9696061639115214
halfselect_held1_mv = 796.1110970191643
snm0_mv = 379.1374432556417
snm1_mv = 108.07633986750585
leak_q1_pa = 0.014446560267500352
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06191383380108916

[fault_snm1_mv]
tt = 125.5752327075062
ss = 136.11472140783357
ff = 113.58424624015728
sf = 204.94239632630538
fs = 5.506446925416758e-07
