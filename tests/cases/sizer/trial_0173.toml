# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 173
batch = 10
seed = 1
tier = 2
area_um2 = 6.1438500000000005
width_nm = 4995
height_nm = 1230
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 310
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
worst = 443.1843256034991
misses = 0
mean = 463.436518422287
sigma = 8.73495851450386

[screen.rows."hold_snm1@ss"]
worst = 217.18248007653938
misses = 0
mean = 242.51160268686775
sigma = 9.192708772974768

[screen.rows."read_held0@ss"]
worst = 799.9995956321667
misses = 0
mean = 799.9997477688684
sigma = 7.172429666270686e-05

[screen.rows."read_held1@ss"]
worst = 799.6424784727507
misses = 0
mean = 799.7611603046356
sigma = 0.05440143390319165

[screen.rows."write_t0@ss"]
worst = 0.6673927572281979
misses = 0
mean = 0.5570013257346887
sigma = 0.054341979685620975

[screen.rows."write_t1@ss"]
worst = 0.749080343450359
misses = 0
mean = 0.7191123056251936
sigma = 0.019405776323006385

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
worst = 416.1943033770779
misses = 0
mean = 416.99413613336066
sigma = 0.3809739898987383
read0_ns_mean = 5.645946618481013
read0_ns_sigma = 2.8281435920835993
edge = 14.130377394731813

[violations]
hold_snm0 = -3.352878155782443
hold_snm1 = -0.2520813335958492
read_held0 = -7.999967569788258
read_held1 = -7.958127964673934
write_t0 = -0.9859400968703435
write_t1 = -0.9848645480732177
halfselect_held1 = -7.958127965998676
halfselect_duty = -0.18195175281166986
write_read_16x2 = -2.983234388374066

[nominal]

[nominal.tt]
write0_ns = 0.3897806892750868
write0_margin_mv = 418.5725931327347
write0_held_mv = 799.999767552759
write1_ns = 0.6311774664765579
write1_margin_mv = 421.68404554649584
write1_held_mv = 799.8832414122754
margin_mv = 418.5725931327347
read0_ns = 3.6225651740948734
read_held0_mv = 799.9997675598331
read_q0_mv = 54.499271284917356
read_held1_mv = 799.8832413740691
read_q1_mv = 799.9999570621637
halfselect_qb_mv = 77.98410710558493
halfselect_duty_max = 0.9992598071694374
halfselect_held1_mv = 799.8832413959399
snm0_mv = 466.7128073451857
snm1_mv = 223.34759782684043
leak_q1_pa = 0.07290478984400828
peer_leak_pa = 0.030854333844809734
leak_ratio_q1 = 2.3628703251446863

[nominal.ss]
write0_ns = 0.5522767675464646
write0_margin_mv = 416.99365944964705
write0_held_mv = 799.9997367195392
write1_ns = 0.712382297298646
write1_margin_mv = 420.7092726612643
write1_held_mv = 799.7892211223524
margin_mv = 416.99365944964705
read0_ns = 4.438283368539274
read_held0_mv = 799.999736727649
read_q0_mv = 49.63418159251757
read_held1_mv = 799.7892210758914
read_q1_mv = 799.9999407859075
halfselect_qb_mv = 77.51954739481
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.789221107753
snm0_mv = 463.73061884472037
snm1_mv = 244.37392231251064
leak_q1_pa = 0.04081218869800285
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.189690043574776

[nominal.ff]
write0_ns = 0.2633419799945784
write0_margin_mv = 418.52950559942144
write0_held_mv = 799.9997683325616
write1_ns = 0.5840316724630412
write1_margin_mv = 410.30107233772037
write1_held_mv = 799.7741512983823
margin_mv = 410.30107233772037
read0_ns = 2.643845915554323
read_held0_mv = 799.9997683393718
read_q0_mv = 59.13205597527338
read_held1_mv = 799.7741512620482
read_q1_mv = 799.9999669252693
halfselect_qb_mv = 79.35388622993325
halfselect_duty_max = 0.9972951347008348
halfselect_held1_mv = 799.7741512783584
snm0_mv = 458.06759678649934
snm1_mv = 188.97819138861854
leak_q1_pa = 0.13503412797655212
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.42498109633091385

[nominal.sf]
write0_ns = 0.22225812279968515
write0_margin_mv = 419.2146694908006
write0_held_mv = 799.9967568967556
write1_ns = 0.5688200644925132
write1_margin_mv = 420.3748873301656
write1_held_mv = 799.9749295889509
margin_mv = 419.2146694908006
read0_ns = 1.812515145976306
read_held0_mv = 799.9967569788258
read_q0_mv = 44.0251590864831
read_held1_mv = 799.9749286731151
read_q1_mv = 799.9990967852314
halfselect_qb_mv = 77.94677833032326
halfselect_duty_max = 0.999332370236516
halfselect_held1_mv = 799.9749291887427
snm0_mv = 395.2878155782443
snm1_mv = 215.54276184647094
leak_q1_pa = 0.3096002187258362
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.5741220664677302

[nominal.fs]
write0_ns = 0.7029951564828245
write0_margin_mv = 411.61002990241053
write0_held_mv = 799.9999815008996
write1_ns = 0.7567725963391183
write1_margin_mv = 398.3234388374066
write1_held_mv = 795.8127964806257
margin_mv = 398.3234388374066
read0_ns = 7.126191644033057
read_held0_mv = 799.9999815011299
read_q0_mv = 46.08250991930446
read_held1_mv = 795.8127964673934
read_q1_mv = 799.9999969923816
halfselect_qb_mv = 166.87615313653149
halfselect_duty_max = 0.930095175281167
halfselect_held1_mv = 795.8127965998676
snm0_mv = 397.92350640869637
snm1_mv = 85.20813335958492
leak_q1_pa = 0.036104149184201795
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.15473265331915811

[fault_snm1_mv]
tt = 156.12326689100476
ss = 196.5651226778929
ff = 110.6929304895255
sf = 208.13053221777736
fs = 6.658252027165964
