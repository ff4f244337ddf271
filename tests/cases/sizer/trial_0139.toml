# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 139
batch = 8
seed = 1
tier = 1
area_um2 = 6.311050000000001
width_nm = 5585
height_nm = 1130
deck = 2
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 270
l3 = 295
l4 = 255
l5 = 245
w3 = 640
w5 = 1035

[violations]
hold_snm0 = -2.767554583615751
hold_snm1 = -1.1270842214126435
read_held0 = -7.999938083239426
read_held1 = -7.9818581672867435
write_t0 = 0.96
write_t1 = -0.9838977222516576
halfselect_held1 = -7.981858167296374
halfselect_duty = -0.8325868723392482
write_read_16x2 = 3.2370753600329785

[nominal]

[nominal.tt]
write0_ns = 0.4528330811694321
write0_margin_mv = 419.11507866271023
write0_held_mv = 799.9996001132852
write1_ns = 0.6381360481265688
write1_margin_mv = 425.27558930635666
write1_held_mv = 799.8437290412784
margin_mv = 419.11507866271023
read0_ns = 3.68823201964733
read_held0_mv = 799.9996001298306
read_q0_mv = 51.07174403674744
read_held1_mv = 799.8437290063638
read_q1_mv = 799.9999653166235
halfselect_qb_mv = 81.46394035246279
halfselect_duty_max = 0.999865191988647
halfselect_held1_mv = 799.8437290283598
snm0_mv = 441.49106033416456
snm1_mv = 248.48335812100888
leak_q1_pa = 0.0267843473095164
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8680811289461108

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -223.70753600329783
write0_held_mv = 799.9995788210251
write1_ns = 0.651251974285799
write1_margin_mv = 424.45552413117326
write1_held_mv = 799.6422899611346
margin_mv = -223.70753600329783
read0_ns = 42.125000000000014
read_held0_mv = 799.9995787761313
read_q0_mv = 50.0546042174137
read_held1_mv = 799.6422898838409
read_q1_mv = 799.9999482359664
halfselect_qb_mv = 81.03962083288961
halfselect_duty_max = 0.9996610162779689
halfselect_held1_mv = 799.642289911095
snm0_mv = 429.37458793645396
snm1_mv = 246.02200782488705
leak_q1_pa = 0.017832957333041577
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7045514338332017

[nominal.ff]
write0_ns = 0.339724292308345
write0_margin_mv = 419.15716050417217
write0_held_mv = 799.9995725215022
write1_ns = 0.593216708838824
write1_margin_mv = 410.9989468490459
write1_held_mv = 799.8375626570687
margin_mv = 410.9989468490459
read0_ns = 2.4787826146378933
read_held0_mv = 799.9995725353658
read_q0_mv = 51.824006068413084
read_held1_mv = 799.8375626312583
read_q1_mv = 799.9999746070821
halfselect_qb_mv = 82.67619862695126
halfselect_duty_max = 0.9996654763817787
halfselect_held1_mv = 799.8375626477043
snm0_mv = 451.42017607012775
snm1_mv = 245.58395074806594
leak_q1_pa = 0.04245930863844283
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.13362764641211247

[nominal.sf]
write0_ns = 0.2597610226514213
write0_margin_mv = 197.71352784049486
write0_held_mv = 799.9938081372588
write1_ns = 0.489860458449499
write1_margin_mv = 424.3879582346798
write1_held_mv = 799.9629100371563
margin_mv = 197.71352784049486
read0_ns = 31.54247330369394
read_held0_mv = 799.9938083239426
read_q0_mv = 39.43534364715115
read_held1_mv = 799.9629094944821
read_q1_mv = 799.9991531578428
halfselect_qb_mv = 81.53877902554702
halfselect_duty_max = 0.9985500760376453
halfselect_held1_mv = 799.9629101697581
snm0_mv = 336.7554583615751
snm1_mv = 197.94811095459806
leak_q1_pa = 0.14901664971422868
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27633764101013397

[nominal.fs]
write0_ns = 0.8753047276587989
write0_margin_mv = 412.38283263446965
write0_held_mv = 799.9999731592882
write1_ns = 0.8051138874171215
write1_margin_mv = 397.55479008666805
write1_held_mv = 798.1858181651899
margin_mv = 397.55479008666805
read0_ns = 8.084745337877692
read_held0_mv = 799.9999731601015
read_q0_mv = 49.249282214921806
read_held1_mv = 798.1858167286744
read_q1_mv = 799.9999976353754
halfselect_qb_mv = 85.93631650135264
halfselect_duty_max = 0.9951586872339249
halfselect_held1_mv = 798.1858167296374
snm0_mv = 428.0478571867633
snm1_mv = 172.70842214126435
leak_q1_pa = 0.009794899266668544
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.04197814248276118

[fault_snm1_mv]
tt = 201.73211331251943
ss = 215.60815959843003
ff = 177.28315570175903
sf = 193.91808628312717
fs = 77.76709349789967
