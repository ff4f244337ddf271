# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 127
batch = 7
seed = 1
tier = 2
area_um2 = 6.1438500000000005
width_nm = 4995
height_nm = 1230
deck = 3
place = 1

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 325
l3 = 215
l4 = 335
l5 = 180
w3 = 445
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.18427590215015
misses = 0
mean = 463.4364627564563
sigma = 8.734945867630444

[screen.rows."hold_snm1@ss"]
worst = 217.18248010252103
misses = 0
mean = 242.51160270293582
sigma = 9.192708769634107

[screen.rows."read_held0@ss"]
worst = 799.9995956508163
misses = 0
mean = 799.9997477624443
sigma = 7.172182993082e-05

[screen.rows."read_held1@ss"]
worst = 799.6424784727507
misses = 0
mean = 799.7611603046356
sigma = 0.05440143390319165

[screen.rows."write_t0@ss"]
worst = 0.6710347109292254
misses = 0
mean = 0.5639948608389739
sigma = 0.05208016852072888

[screen.rows."write_t1@ss"]
worst = 0.7495135533164472
misses = 0
mean = 0.7200315850725776
sigma = 0.019133850276296733

[screen.rows."halfselect_held1@ss"]
worst = 799.6424785218339
misses = 0
mean = 799.7611603374966
sigma = 0.054401432830174914

[screen.rows."halfselect_duty@ss"]
worst = 0.9994326774030924
misses = 0
mean = 0.9999291952311372
sigma = 0.00016407284611325267
edge = 0.9994369766927974

[screen.rows."write_read_16x2@ss"]
worst = 416.6542981686115
misses = 0
mean = 417.46294018072786
sigma = 0.38376319244225565
read0_ns_mean = 5.673555499440745
read0_ns_sigma = 2.821395043768301
edge = 14.137740630745647

[violations]
hold_snm0 = -3.352878172133611
hold_snm1 = -0.25210446627079847
read_held0 = -7.999967569761431
read_held1 = -7.95812796467358
write_t0 = -0.9859163123371651
write_t1 = -0.9848638838797933
halfselect_held1 = -7.958127965998534
halfselect_duty = -0.18195175281166986
write_read_16x2 = -2.983229286565182

[nominal]

[nominal.tt]
write0_ns = 0.3942832087100321
write0_margin_mv = 419.0752106019576
write0_held_mv = 799.9997675209808
write1_ns = 0.6316685907960675
write1_margin_mv = 421.68402425603523
write1_held_mv = 799.8832414118903
margin_mv = 419.0752106019576
read0_ns = 3.6509721921674867
read_held0_mv = 799.9997675280957
read_q0_mv = 53.93709852593978
read_held1_mv = 799.8832413739566
read_q1_mv = 799.9999570620313
halfselect_qb_mv = 77.98410710558493
halfselect_duty_max = 0.9992598071694374
halfselect_held1_mv = 799.8832413957717
snm0_mv = 466.71272873336164
snm1_mv = 223.34759746234315
leak_q1_pa = 0.07289880870939945
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.3627844092459456

[nominal.ss]
write0_ns = 0.5588417512963826
write0_margin_mv = 417.4617678403389
write0_held_mv = 799.9997367102034
write1_ns = 0.7134277901044754
write1_margin_mv = 420.7093015492717
write1_held_mv = 799.7892211203653
margin_mv = 417.4617678403389
read0_ns = 4.470957696730352
read_held0_mv = 799.999736717763
read_q0_mv = 49.105493044252576
read_held1_mv = 799.7892210765438
read_q1_mv = 799.9999407850122
halfselect_qb_mv = 77.51954739481
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.789221106174
snm0_mv = 463.73054801395784
snm1_mv = 244.36430281695039
leak_q1_pa = 0.040811522026461926
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.189487158648245

[nominal.ff]
write0_ns = 0.26807053234723455
write0_margin_mv = 419.05637306939565
write0_held_mv = 799.9997682544262
write1_ns = 0.5843494098345161
write1_margin_mv = 410.30059034604017
write1_held_mv = 799.7741512982388
margin_mv = 410.30059034604017
read0_ns = 2.6611131390178855
read_held0_mv = 799.9997682610557
read_q0_mv = 58.61202271739039
read_held1_mv = 799.7741512621502
read_q1_mv = 799.9999669251168
halfselect_qb_mv = 79.35388622993325
halfselect_duty_max = 0.9972944129258394
halfselect_held1_mv = 799.7741512783307
snm0_mv = 458.0675599810044
snm1_mv = 188.97818942696853
leak_q1_pa = 0.13503379471999089
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.42498004750169655

[nominal.sf]
write0_ns = 0.2288254468844073
write0_margin_mv = 419.7663143271189
write0_held_mv = 799.9967568949611
write1_ns = 0.5695946095428752
write1_margin_mv = 420.3757753438079
write1_held_mv = 799.9749295843407
margin_mv = 419.7663143271189
read0_ns = 1.8303177214107507
read_held0_mv = 799.996756976143
read_q0_mv = 43.78524858081057
read_held1_mv = 799.9749286746301
read_q1_mv = 799.9990967873568
halfselect_qb_mv = 77.94677833032326
halfselect_duty_max = 0.999332370236516
halfselect_held1_mv = 799.974929188664
snm0_mv = 395.2878172133611
snm1_mv = 215.5427617244543
leak_q1_pa = 0.30959897465143427
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5741227606338046

[nominal.fs]
write0_ns = 0.7041843831417456
write0_margin_mv = 412.0502540375767
write0_held_mv = 799.9999814773385
write1_ns = 0.756805806010334
write1_margin_mv = 398.3229286565182
write1_held_mv = 795.8127964806662
margin_mv = 398.3229286565182
read0_ns = 7.115770300378998
read_held0_mv = 799.999981477579
read_q0_mv = 46.11069583482536
read_held1_mv = 795.812796467358
read_q1_mv = 799.9999969923848
halfselect_qb_mv = 166.87615313653149
halfselect_duty_max = 0.930095175281167
halfselect_held1_mv = 795.8127965998534
snm0_mv = 397.92350784438685
snm1_mv = 85.21044662707985
leak_q1_pa = 0.036101965083009814
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.15472271770260962

[fault_snm1_mv]
tt = 156.12321135539676
ss = 196.56368752937468
ff = 110.6929018840555
sf = 208.10507561457808
fs = 6.657520179360566
