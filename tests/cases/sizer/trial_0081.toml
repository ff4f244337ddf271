# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 81
batch = 5
seed = 1
tier = 2
area_um2 = 6.452300000000001
width_nm = 5710
height_nm = 1130
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 225
l2 = 320
l3 = 245
l4 = 150
l5 = 195
w3 = 840
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 431.32789025604814
misses = 0
mean = 455.694513912285
sigma = 11.758080759350953

[screen.rows."hold_snm1@ss"]
worst = 206.02166534581676
misses = 0
mean = 217.91999056283146
sigma = 6.631044064619614

[screen.rows."read_held0@ss"]
worst = 799.9992979759274
misses = 0
mean = 799.9995603444004
sigma = 0.00012195568545567132

[screen.rows."read_held1@ss"]
worst = 799.244435479625
misses = 0
mean = 799.5575628947933
sigma = 0.12141664604441332

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.464642562279109
sigma = 19.922951767597382

[screen.rows."write_t1@ss"]
worst = 0.7632396299541995
misses = 0
mean = 0.7135623455750301
sigma = 0.02902509393937806

[screen.rows."halfselect_held1@ss"]
worst = 799.2444356412526
misses = 0
mean = 799.5575630831269
sigma = 0.12141664722329094

[screen.rows."halfselect_duty@ss"]
worst = 0.9986601155251265
misses = 0
mean = 0.9991219635897627
sigma = 0.0003305121371725804
edge = 0.998130427178245

[screen.rows."write_read_16x2@ss"]
worst = 77.8190461282175
misses = 1
mean = 381.931498731692
sigma = 102.95369719295867

[violations]
hold_snm0 = -2.8036175232028357
hold_snm1 = -0.41674221435371706
read_held0 = -7.99983574705774
read_held1 = -7.961612304489125
write_t0 = -0.9912316326307428
write_t1 = -0.9847083471573711
halfselect_held1 = -7.961612306276997
halfselect_duty = -0.5049717956632371
write_read_16x2 = -2.965975493270215

[nominal]

[nominal.tt]
write0_ns = 0.27030280446908606
write0_margin_mv = 420.04012322860103
write0_held_mv = 799.9992267051059
write1_ns = 0.6030737890041138
write1_margin_mv = 425.4543274944937
write1_held_mv = 799.875160588757
margin_mv = 420.04012322860103
read0_ns = 1.5707134067477284
read_held0_mv = 799.9992267465645
read_q0_mv = 69.97809781790656
read_held1_mv = 799.8751604501441
read_q1_mv = 799.9997660814684
halfselect_qb_mv = 110.15890572100771
halfselect_duty_max = 0.9982011746615171
halfselect_held1_mv = 799.8751607188588
snm0_mv = 466.58245810491
snm1_mv = 212.8298338792007
leak_q1_pa = 0.3090542145117725
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 10.01602974040394

[nominal.ss]
write0_ns = 0.39643933246428276
write0_margin_mv = 419.55620373994265
write0_held_mv = 799.9995943167947
write1_ns = 0.7259124848181955
write1_margin_mv = 424.84809082831197
write1_held_mv = 799.5676804268223
margin_mv = 419.55620373994265
read0_ns = 4.365884202241048
read_held0_mv = 799.9995943352561
read_q0_mv = 59.53282270455618
read_held1_mv = 799.567680196904
read_q1_mv = 799.9998336609669
halfselect_qb_mv = 102.46984896302983
halfselect_duty_max = 0.9991652751341462
halfselect_held1_mv = 799.5676803754517
snm0_mv = 457.680513254155
snm1_mv = 217.80848808423124
leak_q1_pa = 0.08556480177168702
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 12.976782425677452

[nominal.ff]
write0_ns = 0.16721595088211672
write0_margin_mv = 418.7566104797803
write0_held_mv = 799.9977173672629
write1_ns = 0.5060025364233951
write1_margin_mv = 410.3695362136013
write1_held_mv = 799.8549187174228
margin_mv = 410.3695362136013
read0_ns = 1.1947894385599511
read_held0_mv = 799.9977174893164
read_q0_mv = 76.64823189633816
read_held1_mv = 799.8549185440239
read_q1_mv = 799.9996355231915
halfselect_qb_mv = 123.43011050306319
halfselect_duty_max = 0.9973658192902803
halfselect_held1_mv = 799.8549190240285
snm0_mv = 467.67735396596515
snm1_mv = 205.1944702439427
leak_q1_pa = 1.1416265068703302
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 3.592941219825786

[nominal.sf]
write0_ns = 0.15782899879531342
write0_margin_mv = 418.7741088378522
write0_held_mv = 799.98357451423
write1_ns = 0.504206800287136
write1_margin_mv = 424.52337663712314
write1_held_mv = 799.9761054818164
margin_mv = 418.7741088378522
read0_ns = 1.316226428660542
read_held0_mv = 799.983574705774
read_q0_mv = 28.482823855569954
read_held1_mv = 799.976103173367
read_q1_mv = 799.9948985324719
halfselect_qb_mv = 110.70326929850991
halfselect_duty_max = 0.9891163958236575
halfselect_held1_mv = 799.9761101121549
snm0_mv = 340.3617523202836
snm1_mv = 172.40332694716392
leak_q1_pa = 1.7027228151750284
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.1575425091218787

[nominal.fs]
write0_ns = 0.4384183684628624
write0_margin_mv = 417.17072965461045
write0_held_mv = 799.9999618497295
write1_ns = 0.7645826421314439
write1_margin_mv = 396.5975493270215
write1_held_mv = 796.1612320137963
margin_mv = 396.5975493270215
read0_ns = 2.4443514178075247
read_held0_mv = 799.9999618509695
read_q0_mv = 66.72455175509407
read_held1_mv = 796.1612304489125
read_q1_mv = 799.9999865960203
halfselect_qb_mv = 136.18054357204497
halfselect_duty_max = 0.9623971795663238
halfselect_held1_mv = 796.1612306276998
snm0_mv = 459.5468176787823
snm1_mv = 101.6742214353717
leak_q1_pa = 0.07109720798204044
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.30470347268171916

[fault_snm1_mv]
tt = 129.03335286905815
ss = 140.10692200528533
ff = 115.53192683610409
sf = 166.25004062520134
fs = 8.079260091729421e-07
