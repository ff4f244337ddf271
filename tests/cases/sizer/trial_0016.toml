# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 16
batch = 1
seed = 1
tier = 1
area_um2 = 5.382000000000001
width_nm = 4680
height_nm = 1150
deck = 0
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 430
l1 = 200
l2 = 325
l3 = 260
l4 = 260
l5 = 320
w3 = 515
w5 = 635

[violations]
hold_snm0 = -2.5413232674169928
hold_snm1 = -1.0922891867019078
read_held0 = -7.999896106764425
read_held1 = -7.978401841553216
write_t0 = 0.96
write_t1 = -0.9850161793350017
halfselect_held1 = -7.978401841591423
halfselect_duty = -0.8394913905709978
write_read_16x2 = 4.136624964188574

[nominal]

[nominal.tt]
write0_ns = 0.2646083686273979
write0_margin_mv = 416.71893074700296
write0_held_mv = 799.9994318889454
write1_ns = 0.6176849585529425
write1_margin_mv = 423.597318810929
write1_held_mv = 799.7720073836713
margin_mv = 416.71893074700296
read0_ns = 4.508411263168725
read_held0_mv = 799.9994319407429
read_q0_mv = 75.81546235446895
read_held1_mv = 799.7720072251841
read_q1_mv = 799.9997851014863
halfselect_qb_mv = 81.01807918848174
halfselect_duty_max = 0.9989185286685824
halfselect_held1_mv = 799.7720073510624
snm0_mv = 431.00130989298043
snm1_mv = 243.2592177478084
leak_q1_pa = 0.19469105927616256
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 6.31029515600276

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -313.66249641885736
write0_held_mv = 799.999542329692
write1_ns = 0.5615775215964902
write1_margin_mv = 423.16627517371717
write1_held_mv = 799.3759716921899
margin_mv = -313.66249641885736
read0_ns = 42.125000000000014
read_held0_mv = 799.9995418671449
read_q0_mv = 74.4282762750851
read_held1_mv = 799.3759715285038
read_q1_mv = 799.9999160366569
halfselect_qb_mv = 81.91247858366654
halfselect_duty_max = 0.9986244840547442
halfselect_held1_mv = 799.3759715791542
snm0_mv = 425.27066301072006
snm1_mv = 248.96792741215475
leak_q1_pa = 0.03675836476851248
peer_leak_pa = 0.00659021448523589
leak_ratio_q1 = 5.577719033403622

[nominal.ff]
write0_ns = 0.19025019864919557
write0_margin_mv = 415.0179155996635
write0_held_mv = 799.9992724566628
write1_ns = 0.5629298134682017
write1_margin_mv = 408.77198986692565
write1_held_mv = 799.8236336820653
margin_mv = 408.77198986692565
read0_ns = 1.3773110758781542
read_held0_mv = 799.999272515937
read_q0_mv = 78.94448743239573
read_held1_mv = 799.8236333212625
read_q1_mv = 799.9993838089549
halfselect_qb_mv = 81.75880189174993
halfselect_duty_max = 0.9992136638611555
halfselect_held1_mv = 799.8236336682146
snm0_mv = 438.9036853216723
snm1_mv = 234.24502000994636
leak_q1_pa = 1.109143606494757
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 3.4906915719441054

[nominal.sf]
write0_ns = 0.15747923368982875
write0_margin_mv = 360.82604600932905
write0_held_mv = 799.9896103897947
write1_ns = 0.39240474295796446
write1_margin_mv = 422.2754375405705
write1_held_mv = 799.9438568143213
margin_mv = 360.82604600932905
read0_ns = 18.17647491459951
read_held0_mv = 799.9896106764426
read_q0_mv = 34.96023567889633
read_held1_mv = 799.9438519121193
read_q1_mv = 799.9907574051851
halfselect_qb_mv = 80.69514253563396
halfselect_duty_max = 0.9958491390570998
halfselect_held1_mv = 799.9438580100502
snm0_mv = 314.1323267416993
snm1_mv = 169.22891867019078
leak_q1_pa = 2.057232434238267
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.8149479200957814

[nominal.fs]
write0_ns = 0.4508781704394238
write0_margin_mv = 411.87394942531716
write0_held_mv = 799.9999677089208
write1_ns = 0.7491910332499145
write1_margin_mv = 395.55306264357193
write1_held_mv = 797.8401842316301
margin_mv = 395.55306264357193
read0_ns = 3.603400721658886
read_held0_mv = 799.9999677110238
read_q0_mv = 78.06829548149071
read_held1_mv = 797.8401841553216
read_q1_mv = 799.999994001311
halfselect_qb_mv = 87.27879341864724
halfselect_duty_max = 0.9977900544181466
halfselect_held1_mv = 797.8401841591423
snm0_mv = 424.55473742856776
snm1_mv = 190.45406303454055
leak_q1_pa = 0.023480785887704525
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.10063194615543193

[fault_snm1_mv]
tt = 234.1940223654584
ss = 240.31987260218014
ff = 225.11227475137477
sf = 168.54656607645882
fs = 138.83402917477733
