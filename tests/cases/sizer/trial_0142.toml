# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 142
batch = 8
seed = 1
tier = 2
area_um2 = 6.243250000000001
width_nm = 5525
height_nm = 1130
deck = 3
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 680
l1 = 185
l2 = 165
l3 = 285
l4 = 285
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
worst = 442.946448232301
misses = 0
mean = 461.7194191912827
sigma = 9.494773706334454

[screen.rows."hold_snm1@ss"]
worst = 214.8893385890976
misses = 0
mean = 225.8892851244998
sigma = 6.619827064078723

[screen.rows."read_held0@ss"]
worst = 799.9996399524227
misses = 0
mean = 799.9997623579462
sigma = 5.6491290126977684e-05

[screen.rows."read_held1@ss"]
worst = 799.5144918336304
misses = 0
mean = 799.6898725649369
sigma = 0.06984838827408085

[screen.rows."write_t0@ss"]
worst = 0.5503735091641264
misses = 0
mean = 0.43423965828187283
sigma = 0.05303962767778562

[screen.rows."write_t1@ss"]
worst = 0.7368517269769796
misses = 0
mean = 0.6950371577997151
sigma = 0.01907877485470128

[screen.rows."halfselect_held1@ss"]
worst = 799.5144919467202
misses = 0
mean = 799.6898726847123
sigma = 0.06984840539200622

[screen.rows."halfselect_duty@ss"]
worst = 0.9977463632822037
misses = 0
mean = 0.9985060485778376
sigma = 0.00035915229927622577
edge = 0.997428591680009

[screen.rows."write_read_16x2@ss"]
worst = 413.7672408077395
misses = 0
mean = 414.0279958286028
sigma = 0.11678310030234608
read0_ns_mean = 3.5023791848464447
read0_ns_sigma = 1.4789511189749316
edge = 7.93923254177124

[violations]
hold_snm0 = -3.2374606441056493
hold_snm1 = -0.5515045387208989
read_held0 = -7.999970349733295
read_held1 = -7.974018776189447
write_t0 = -0.9891045567409271
write_t1 = -0.985181554723452
halfselect_held1 = -7.974018776465947
halfselect_duty = -0.5866117746978994
write_read_16x2 = -2.9640386708019526

[nominal]

[nominal.tt]
write0_ns = 0.2462730193669831
write0_margin_mv = 414.93662381590923
write0_held_mv = 799.9997789246603
write1_ns = 0.6130407897664298
write1_margin_mv = 425.12240724221675
write1_held_mv = 799.8558891034377
margin_mv = 414.93662381590923
read0_ns = 1.656840790491188
read_held0_mv = 799.9997789352265
read_q0_mv = 65.26404032489752
read_held1_mv = 799.855888677806
read_q1_mv = 799.9995627864026
halfselect_qb_mv = 79.81978181818188
halfselect_duty_max = 0.9985678475350142
halfselect_held1_mv = 799.8558889163571
snm0_mv = 483.7021252370188
snm1_mv = 212.6107289588815
leak_q1_pa = 0.3603556255477036
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 11.678557122678304

[nominal.ss]
write0_ns = 0.4198124355076889
write0_margin_mv = 414.0544064051998
write0_held_mv = 799.9997772336716
write1_ns = 0.6916702359999789
write1_margin_mv = 424.54211516051043
write1_held_mv = 799.6942913366485
margin_mv = 414.0544064051998
read0_ns = 2.883014711701108
read_held0_mv = 799.9997772409765
read_q0_mv = 48.311947415765644
read_held1_mv = 799.6942910821317
read_q1_mv = 799.9997838592873
halfselect_qb_mv = 79.63551188299823
halfselect_duty_max = 0.9983643116429448
halfselect_held1_mv = 799.6942912072335
snm0_mv = 463.2567757471967
snm1_mv = 225.8897254388529
leak_q1_pa = 0.08219683614307804
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 12.465995790581426

[nominal.ff]
write0_ns = 0.1475750463661356
write0_margin_mv = 413.65129761012724
write0_held_mv = 799.9997561665757
write1_ns = 0.5541053708659689
write1_margin_mv = 410.0848304326039
write1_held_mv = 799.8119609387338
margin_mv = 410.0848304326039
read0_ns = 1.099384059099279
read_held0_mv = 799.9997561832574
read_q0_mv = 85.59846172639487
read_held1_mv = 799.8119601456843
read_q1_mv = 799.9990632252542
halfselect_qb_mv = 80.82473045930061
halfselect_duty_max = 0.9975731717422605
halfselect_held1_mv = 799.8119606339118
snm0_mv = 499.8206074522707
snm1_mv = 192.36215044057667
leak_q1_pa = 1.5980151230055029
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 5.029238265521995

[nominal.sf]
write0_ns = 0.11949330619832033
write0_margin_mv = 413.33774271122377
write0_held_mv = 799.9970349400071
write1_ns = 0.5371056937818821
write1_margin_mv = 424.1307727342546
write1_held_mv = 799.955808420807
margin_mv = 413.33774271122377
read0_ns = 0.9594043677822413
read_held0_mv = 799.9970349733295
read_q0_mv = 27.202482964002254
read_held1_mv = 799.9557989002496
read_q1_mv = 799.9876860046786
halfselect_qb_mv = 79.78653481762203
halfselect_duty_max = 0.9951382456347346
halfselect_held1_mv = 799.9558066474884
snm0_mv = 383.74606441056494
snm1_mv = 162.70837996133835
leak_q1_pa = 2.44933110252199
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.542058758009038

[nominal.fs]
write0_ns = 0.5447721629536417
write0_margin_mv = 410.7125234474106
write0_held_mv = 799.999983380452
write1_ns = 0.7409222638274002
write1_margin_mv = 396.40386708019525
write1_held_mv = 797.4018772569997
margin_mv = 396.40386708019525
read0_ns = 3.727897587825197
read_held0_mv = 799.9999833808224
read_q0_mv = 51.58760188176843
read_held1_mv = 797.4018776189447
read_q1_mv = 799.9999816368941
halfselect_qb_mv = 96.97754924681351
halfselect_duty_max = 0.97056117746979
halfselect_held1_mv = 797.4018776465947
snm0_mv = 446.2091714187894
snm1_mv = 115.15045387208988
leak_q1_pa = 0.06400587525268175
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.2743119317210257

[fault_snm1_mv]
tt = 165.32716576890056
ss = 193.43073161427904
ff = 128.34394476091472
sf = 159.20626700913994
fs = 34.685776899535206
