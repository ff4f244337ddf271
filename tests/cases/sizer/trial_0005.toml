# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 5
batch = 0
seed = 1
tier = 1
area_um2 = 5.3592
width_nm = 4785
height_nm = 1120
deck = 1
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 330
l2 = 155
l3 = 285
l4 = 235
l5 = 260
w3 = 530
w5 = 575

[violations]
hold_snm0 = -2.795272866382394
hold_snm1 = -0.8220302115187542
read_held0 = -7.999921815349142
read_held1 = -7.976200006990885
write_t0 = 0.96
write_t1 = -0.9834435257658777
halfselect_held1 = -7.9762000071924595
halfselect_duty = -0.7532986225038762
write_read_16x2 = 2.9267553360618352

[nominal]

[nominal.tt]
write0_ns = 0.2567296191008559
write0_margin_mv = 413.2398388766596
write0_held_mv = 799.9995649216901
write1_ns = 0.6351393809247412
write1_margin_mv = 423.21343101886066
write1_held_mv = 799.7939276026406
margin_mv = 413.2398388766596
read0_ns = 2.22545595958681
read_held0_mv = 799.9995649504139
read_q0_mv = 73.47081650650291
read_held1_mv = 799.7939272783996
read_q1_mv = 799.9996429112773
halfselect_qb_mv = 83.24601711166845
halfselect_duty_max = 0.9988256637006998
halfselect_held1_mv = 799.7939275224873
snm0_mv = 464.0704820619441
snm1_mv = 217.5422850258086
leak_q1_pa = 0.26563091221170276
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 8.609586207225146

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -192.6755336061835
write0_held_mv = 799.9996848163535
write1_ns = 0.6438891142053933
write1_margin_mv = 422.70252523174037
write1_held_mv = 799.3652510632828
margin_mv = -192.6755336061835
read0_ns = 42.125000000000014
read_held0_mv = 799.9996848029051
read_q0_mv = 46.56794232870048
read_held1_mv = 799.3652506638695
read_q1_mv = 799.9997707996739
halfselect_qb_mv = 83.30444093778185
halfselect_duty_max = 0.9982136469334364
halfselect_held1_mv = 799.3652508280201
snm0_mv = 454.5279594282115
snm1_mv = 218.75360341835966
leak_q1_pa = 0.07846638815806552
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 11.9035624002055

[nominal.ff]
write0_ns = 0.15930608327052553
write0_margin_mv = 412.00774145198216
write0_held_mv = 799.9993767698044
write1_ns = 0.5689232944104958
write1_margin_mv = 408.8211387691064
write1_held_mv = 799.8355041206548
margin_mv = 408.8211387691064
read0_ns = 1.294179016774521
read_held0_mv = 799.9993768390339
read_q0_mv = 103.82461118473041
read_held1_mv = 799.8355037377878
read_q1_mv = 799.9994069555448
halfselect_qb_mv = 84.75877703110199
halfselect_duty_max = 0.99871248845011
halfselect_held1_mv = 799.8355041351194
snm0_mv = 475.08392117314435
snm1_mv = 213.4470232951537
leak_q1_pa = 0.9048955951521868
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 2.847883185721645

[nominal.sf]
write0_ns = 0.12036756984060126
write0_margin_mv = 415.18454936970636
write0_held_mv = 799.9921812952757
write1_ns = 0.45960477021627355
write1_margin_mv = 421.962320087358
write1_held_mv = 799.9501711839354
margin_mv = 415.18454936970636
read0_ns = 8.37373419770286
read_held0_mv = 799.9921815349142
read_q0_mv = 42.35047514669411
read_held1_mv = 799.950166503905
read_q1_mv = 799.9922431028787
halfselect_qb_mv = 83.16291829966843
halfselect_duty_max = 0.9942009672522545
halfselect_held1_mv = 799.9501725919699
snm0_mv = 339.5272866382394
snm1_mv = 161.87742940117235
leak_q1_pa = 1.4326847776943674
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.6567818598688255

[nominal.fs]
write0_ns = 0.6295377981703343
write0_margin_mv = 407.20492199884956
write0_held_mv = 799.999975837222
write1_ns = 0.8278237117061167
write1_margin_mv = 395.8066918804658
write1_held_mv = 797.6200017711336
margin_mv = 395.8066918804658
read0_ns = 4.7097547797450545
read_held0_mv = 799.99997583755
read_q0_mv = 39.916189281713585
read_held1_mv = 797.6200006990885
read_q1_mv = 799.9999810758449
halfselect_qb_mv = 92.14879441624373
halfselect_duty_max = 0.9872298622503877
halfselect_held1_mv = 797.6200007192459
snm0_mv = 473.273697180379
snm1_mv = 142.20302115187542
leak_q1_pa = 0.05604531368519833
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.24019421734885255

[fault_snm1_mv]
tt = 200.62767578111496
ss = 207.21484945877515
ff = 191.8483925370879
sf = 160.927310218979
fs = 79.43895811942748
