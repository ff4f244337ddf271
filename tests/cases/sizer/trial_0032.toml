# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 32
batch = 2
seed = 1
tier = 1
area_um2 = 6.070500000000001
width_nm = 5325
height_nm = 1140
deck = 0
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 825
l1 = 330
l2 = 155
l3 = 285
l4 = 290
l5 = 320
w3 = 430
w5 = 575

[violations]
hold_snm0 = -2.3248544859659837
hold_snm1 = -1.072752706697889
read_held0 = -7.999783953765809
read_held1 = -7.9868315035428585
write_t0 = 0.96
write_t1 = -0.9851958025671763
halfselect_held1 = -7.986831503696557
halfselect_duty = -0.8426752937436099
write_read_16x2 = 3.2204216946730937

[nominal]

[nominal.tt]
write0_ns = 0.19823041218292303
write0_margin_mv = 415.6670413983284
write0_held_mv = 799.9984996407929
write1_ns = 0.5833058417610459
write1_margin_mv = 421.25788383983496
write1_held_mv = 799.9143918813891
margin_mv = 415.6670413983284
read0_ns = 14.879306074976654
read_held0_mv = 799.9984997429028
read_q0_mv = 67.56355787399318
read_held1_mv = 799.9143912893935
read_q1_mv = 799.9995398455026
halfselect_qb_mv = 79.30078266104762
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.9143915569161
snm0_mv = 408.293348919329
snm1_mv = 230.6654873798413
leak_q1_pa = 0.4088064400470158
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 13.249423325330284

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -222.04216946730938
write0_held_mv = 799.9985767433019
write1_ns = 0.5608524331992015
write1_margin_mv = 420.38193752459483
write1_held_mv = 799.8152009170707
margin_mv = -222.04216946730938
read0_ns = 42.125000000000014
read_held0_mv = 799.9985759386569
read_q0_mv = 42.898625781531585
read_held1_mv = 799.8152004488965
read_q1_mv = 799.9996235358416
halfselect_qb_mv = 78.64915840096188
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8152006769548
snm0_mv = 396.4621410713419
snm1_mv = 226.027676838516
leak_q1_pa = 0.15040680556994615
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 22.816742181685765

[nominal.ff]
write0_ns = 0.11396225114715897
write0_margin_mv = 412.5556153164626
write0_held_mv = 799.9983495672573
write1_ns = 0.5568600446235621
write1_margin_mv = 409.660720881314
write1_held_mv = 799.8717506093832
margin_mv = 409.660720881314
read0_ns = 1.139047289965177
read_held0_mv = 799.9983497623397
read_q0_mv = 97.68452783905104
read_held1_mv = 799.8717499225838
read_q1_mv = 799.9994030238719
halfselect_qb_mv = 80.14764752219999
halfselect_duty_max = 0.9997910168021917
halfselect_held1_mv = 799.8717502568245
snm0_mv = 421.8916447120341
snm1_mv = 233.40936912577172
leak_q1_pa = 1.1102022149238193
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 3.494023219441939

[nominal.sf]
write0_ns = 0.09573745390500221
write0_margin_mv = 225.5835591811065
write0_held_mv = 799.9783952423329
write1_ns = 0.3685181110786857
write1_margin_mv = 420.05306353407224
write1_held_mv = 799.9709431397796
margin_mv = 225.5835591811065
read0_ns = 25.375737283562287
read_held0_mv = 799.9783953765809
read_q0_mv = 26.468410582691295
read_held1_mv = 799.9709342192514
read_q1_mv = 799.99213280498
halfselect_qb_mv = 79.66925652573752
halfselect_duty_max = 0.996167529374361
halfselect_held1_mv = 799.9709395106868
snm0_mv = 292.48544859659836
snm1_mv = 167.2752706697889
leak_q1_pa = 1.6501762994543718
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.060099839290055

[nominal.fs]
write0_ns = 0.46933052283161203
write0_margin_mv = 409.7235601109121
write0_held_mv = 799.9998940304952
write1_ns = 0.7402098716411842
write1_margin_mv = 397.70867043682847
write1_held_mv = 798.6831504140544
margin_mv = 397.70867043682847
read0_ns = 2.9565534779963656
read_held0_mv = 799.9998940331568
read_q0_mv = 48.51467464530862
read_held1_mv = 798.6831503542859
read_q1_mv = 799.9999692638593
halfselect_qb_mv = 80.57917782814759
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.6831503696557
snm0_mv = 462.6724650629188
snm1_mv = 217.81482520319125
leak_q1_pa = 0.10767125539076024
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.46144998315338004

[fault_snm1_mv]
tt = 210.82751002639327
ss = 212.22749761334254
ff = 203.38469722791393
sf = 165.1629297594829
fs = 123.7967198761955
