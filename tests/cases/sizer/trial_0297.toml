# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 297
batch = 18
seed = 1
tier = 2
area_um2 = 6.3742
width_nm = 5495
height_nm = 1160
deck = 2
place = 1

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 310
l3 = 285
l4 = 255
l5 = 200
w3 = 470
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 435.7847464473682
misses = 0
mean = 455.09580052479754
sigma = 8.769923502407403

[screen.rows."hold_snm1@ss"]
worst = 219.4282881449935
misses = 0
mean = 242.174435153862
sigma = 8.80853785557902

[screen.rows."read_held0@ss"]
worst = 799.9996579002711
misses = 0
mean = 799.9997924855339
sigma = 5.8617522534478955e-05

[screen.rows."read_held1@ss"]
worst = 799.429063598069
misses = 0
mean = 799.6210494151628
sigma = 0.09099531330245336

[screen.rows."write_t0@ss"]
worst = 0.7398876506495142
misses = 0
mean = 0.6174306706211878
sigma = 0.05622928355364912

[screen.rows."write_t1@ss"]
worst = 0.7542051098464526
misses = 0
mean = 0.7204116065543159
sigma = 0.022350598997616426

[screen.rows."halfselect_held1@ss"]
worst = 799.4290636337778
misses = 0
mean = 799.6210494359933
sigma = 0.09099531284871991

[screen.rows."halfselect_duty@ss"]
worst = 0.9996047429740429
misses = 0
mean = 0.9999363253591582
sigma = 0.00012142605721367675
edge = 0.9995720471875172

[screen.rows."write_read_16x2@ss"]
worst = 217.04553715462103
misses = 0
mean = 410.05223075459145
sigma = 41.11323931624818
read0_ns_mean = 7.991658343090784
read0_ns_sigma = 6.401027116736674
edge = 27.194739693300804

[violations]
hold_snm0 = -3.2191341986771476
hold_snm1 = -0.5367477256913631
read_held0 = -7.999970476573561
read_held1 = -7.971537010001258
write_t0 = -0.9841073439327033
write_t1 = -0.9847188592457883
halfselect_held1 = -7.971537010026806
halfselect_duty = -0.5914343399405475
write_read_16x2 = -2.981903212238397

[nominal]

[nominal.tt]
write0_ns = 0.43396413756549634
write0_margin_mv = 420.1577468273585
write0_held_mv = 799.9997885855665
write1_ns = 0.6290570966028071
write1_margin_mv = 423.7666826035007
write1_held_mv = 799.8408478688632
margin_mv = 420.1577468273585
read0_ns = 3.4918108480466117
read_held0_mv = 799.9997885920502
read_q0_mv = 51.05426779092387
read_held1_mv = 799.8408478002251
read_q1_mv = 799.9999771642163
halfselect_qb_mv = 81.58275792449027
halfselect_duty_max = 0.9995022397488356
halfselect_held1_mv = 799.8408478137433
snm0_mv = 464.6060570293423
snm1_mv = 231.25766447276771
leak_q1_pa = 0.022032722868381427
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.7141210536673133

[nominal.ss]
write0_ns = 0.6053359655331221
write0_margin_mv = 418.51026311049003
write0_held_mv = 799.9997818289198
write1_ns = 0.7143550612938014
write1_margin_mv = 422.8076187440009
write1_held_mv = 799.6681517788774
margin_mv = 418.51026311049003
read0_ns = 5.2181148203122945
read_held0_mv = 799.9997818360437
read_q0_mv = 49.84905562265363
read_held1_mv = 799.6681512591182
read_q1_mv = 799.9999673313858
halfselect_qb_mv = 80.92699188338584
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.668151278324
snm0_mv = 454.620507449609
snm1_mv = 244.0515028394816
leak_q1_pa = 0.015138281253546104
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.296518034836099

[nominal.ff]
write0_ns = 0.3252805933581193
write0_margin_mv = 420.23204391842506
write0_held_mv = 799.9997784160315
write1_ns = 0.5870551803832882
write1_margin_mv = 410.96046877776104
write1_held_mv = 799.7987754940235
margin_mv = 410.96046877776104
read0_ns = 2.4695283473958796
read_held0_mv = 799.9997784219187
read_q0_mv = 51.91681183125036
read_held1_mv = 799.7987754574714
read_q1_mv = 799.999982404985
halfselect_qb_mv = 83.1523678249724
halfselect_duty_max = 0.9985918430611491
halfselect_held1_mv = 799.7987754683328
snm0_mv = 467.1771574738716
snm1_mv = 206.4090854325507
leak_q1_pa = 0.03462356269745559
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.10896770953045197

[nominal.sf]
write0_ns = 0.2586217879247119
write0_margin_mv = 420.55016299690743
write0_held_mv = 799.9970475986718
write1_ns = 0.5670786935260423
write1_margin_mv = 422.7413734524849
write1_held_mv = 799.9651701446318
margin_mv = 420.55016299690743
read0_ns = 2.0853534297857976
read_held0_mv = 799.9970476573561
read_q0_mv = 35.98984856988563
read_held1_mv = 799.9651697280896
read_q1_mv = 799.9994556143283
halfselect_qb_mv = 81.57454516437924
halfselect_duty_max = 0.9990154355764389
halfselect_held1_mv = 799.9651701365674
snm0_mv = 381.91341986771477
snm1_mv = 207.55825993704593
leak_q1_pa = 0.11133585373079846
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.20646099889379954

[nominal.fs]
write0_ns = 0.794632803364836
write0_margin_mv = 413.55363977809253
write0_held_mv = 799.9999847479705
write1_ns = 0.764057037710586
write1_margin_mv = 398.1903212238397
write1_held_mv = 797.153696830542
margin_mv = 398.1903212238397
read0_ns = 7.744781099860489
read_held0_mv = 799.9999847482771
read_q0_mv = 51.499391208819965
read_held1_mv = 797.1537010001258
read_q1_mv = 799.9999982435749
halfselect_qb_mv = 100.84975202885491
halfselect_duty_max = 0.9710434339940548
halfselect_held1_mv = 797.1537010026806
snm0_mv = 412.08919232066927
snm1_mv = 113.67477256913631
leak_q1_pa = 0.012630087947718138
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05412895191717934

[fault_snm1_mv]
tt = 154.4913953754384
ss = 189.91687629010644
ff = 111.25002563286313
sf = 198.89597894601138
fs = 16.907636841852963
