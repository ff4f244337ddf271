# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 251
batch = 15
seed = 1
tier = 2
area_um2 = 5.9852
width_nm = 5755
height_nm = 1040
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 245
l2 = 230
l3 = 215
l4 = 190
l5 = 200
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 436.2517844554565
misses = 0
mean = 455.2313552480685
sigma = 8.582916301691506

[screen.rows."hold_snm1@ss"]
worst = 214.9841895464164
misses = 0
mean = 238.97250308373395
sigma = 8.401456516657326

[screen.rows."read_held0@ss"]
worst = 799.9996371736557
misses = 0
mean = 799.999793793688
sigma = 6.345352100854598e-05

[screen.rows."read_held1@ss"]
worst = 799.1696909639791
misses = 0
mean = 799.475341949453
sigma = 0.14303736774968792

[screen.rows."write_t0@ss"]
worst = 0.9279854280716275
misses = 0
mean = 0.701944582991372
sigma = 0.10612122629656454

[screen.rows."write_t1@ss"]
worst = 0.8456222513632952
misses = 0
mean = 0.7724898787839537
sigma = 0.03729119140804337

[screen.rows."halfselect_held1@ss"]
worst = 799.1696910058076
misses = 0
mean = 799.4753419763881
sigma = 0.1430373663960141

[screen.rows."halfselect_duty@ss"]
worst = 0.9993386240676045
misses = 0
mean = 0.999887807915608
sigma = 0.00021086974136893098
edge = 0.9992551986915013

[screen.rows."write_read_16x2@ss"]
worst = 118.13337635978355
misses = 0
mean = 402.46949970220766
sigma = 61.3611286198693
read0_ns_mean = 9.702493964109022
read0_ns_sigma = 8.0771918934531
edge = 33.93406964446832

[violations]
hold_snm0 = -3.08226500906343
hold_snm1 = -0.5186754100058792
read_held0 = -7.999954325863597
read_held1 = -7.966626226612714
write_t0 = -0.9800528416268719
write_t1 = -0.9825887386514432
halfselect_held1 = -7.966626226668709
halfselect_duty = -0.5915943132191892
write_read_16x2 = -2.966886983264475

[nominal]

[nominal.tt]
write0_ns = 0.4725037992682637
write0_margin_mv = 418.73720843533744
write0_held_mv = 799.9997197598227
write1_ns = 0.6450233489776167
write1_margin_mv = 426.96310790669645
write1_held_mv = 799.8260692080784
margin_mv = 418.73720843533744
read0_ns = 3.5605257795938456
read_held0_mv = 799.9997197685303
read_q0_mv = 52.3900480270513
read_held1_mv = 799.8260691614768
read_q1_mv = 799.9999777742797
halfselect_qb_mv = 91.81843415789051
halfselect_duty_max = 0.999436111189425
halfselect_held1_mv = 799.826069178239
snm0_mv = 456.04360833449704
snm1_mv = 234.58766859855132
leak_q1_pa = 0.04717797333353424
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.5291248488937619

[nominal.ss]
write0_ns = 0.6761072827194337
write0_margin_mv = 416.93379695826724
write0_held_mv = 799.9997816877639
write1_ns = 0.7562342367166508
write1_margin_mv = 426.3323163813433
write1_held_mv = 799.5506218827843
margin_mv = 416.93379695826724
read0_ns = 6.195563236572497
read_held0_mv = 799.9997816949584
read_q0_mv = 47.391801512733004
read_held1_mv = 799.5506218243198
read_q1_mv = 799.9999655511081
halfselect_qb_mv = 89.30030257186088
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5506218495436
snm0_mv = 454.36817806705756
snm1_mv = 241.14710948361545
leak_q1_pa = 0.02821961414545271
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 4.279794790844514

[nominal.ff]
write0_ns = 0.3391839149964966
write0_margin_mv = 418.8927455245092
write0_held_mv = 799.9996185419578
write1_ns = 0.5935812748145537
write1_margin_mv = 410.80815574416584
write1_held_mv = 799.8081864432899
margin_mv = 410.80815574416584
read0_ns = 2.4812311424528843
read_held0_mv = 799.9996185547052
read_q0_mv = 57.94284328345805
read_held1_mv = 799.8081864519968
read_q1_mv = 799.9999833971085
halfselect_qb_mv = 95.77432943244118
halfselect_duty_max = 0.9989897469058633
halfselect_held1_mv = 799.808186464972
snm0_mv = 450.90549731357424
snm1_mv = 215.77377306286883
leak_q1_pa = 0.0847729005049036
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.26679541949308694

[nominal.sf]
write0_ns = 0.2593848559434875
write0_margin_mv = 419.0007151976746
write0_held_mv = 799.9954324133381
write1_ns = 0.5699587214177768
write1_margin_mv = 426.39553014506436
write1_held_mv = 799.9673481374984
margin_mv = 419.0007151976746
read0_ns = 2.574775724561846
read_held0_mv = 799.9954325863597
read_q0_mv = 49.7561623086604
read_held1_mv = 799.9673479342458
read_q1_mv = 799.9996073493683
halfselect_qb_mv = 91.9442623964388
halfselect_duty_max = 0.9990394217893481
halfselect_held1_mv = 799.9673482739962
snm0_mv = 368.226500906343
snm1_mv = 222.4900474089274
leak_q1_pa = 0.20570437714306777
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.3814578888776969

[nominal.fs]
write0_ns = 0.9973579186564088
write0_margin_mv = 411.9979953104389
write0_held_mv = 799.999982886052
write1_ns = 0.8705630674278382
write1_margin_mv = 396.6886983264475
write1_held_mv = 796.6626227602662
margin_mv = 396.6886983264475
read0_ns = 7.703524575608753
read_held0_mv = 799.9999828863725
read_q0_mv = 42.48185582157729
read_held1_mv = 796.6626226612714
read_q1_mv = 799.9999982963791
halfselect_qb_mv = 113.51940035273378
halfselect_duty_max = 0.971059431321919
halfselect_held1_mv = 796.6626226668709
snm0_mv = 407.95533756993933
snm1_mv = 111.86754100058792
leak_q1_pa = 0.019039674351017943
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.08159891306772138

[fault_snm1_mv]
tt = 123.93953054564494
ss = 159.53675303138996
ff = 82.2380286626347
sf = 205.6828754200984
fs = 2.2316760376295224e-07
