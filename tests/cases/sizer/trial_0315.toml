# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 315
batch = 19
seed = 1
tier = 2
area_um2 = 5.74425
width_nm = 5175
height_nm = 1110
deck = 2
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 530
l1 = 185
l2 = 335
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 1000

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 450.11444783525315
misses = 0
mean = 465.4836811565543
sigma = 8.077535734365

[screen.rows."hold_snm1@ss"]
worst = 216.37743742392507
misses = 0
mean = 233.0541648785066
sigma = 8.599113136760286

[screen.rows."read_held0@ss"]
worst = 799.9998120285359
misses = 0
mean = 799.9998765282246
sigma = 3.223638290397723e-05

[screen.rows."read_held1@ss"]
worst = 798.9801959660981
misses = 0
mean = 799.3983617856162
sigma = 0.1624506269728487

[screen.rows."write_t0@ss"]
worst = 0.42348796072858264
misses = 0
mean = 0.38883980813422087
sigma = 0.018839615581624142

[screen.rows."write_t1@ss"]
worst = 0.7484708772025783
misses = 0
mean = 0.7000037945001315
sigma = 0.021789816151499743

[screen.rows."halfselect_held1@ss"]
worst = 798.9801939312703
misses = 0
mean = 799.3983617259739
sigma = 0.16245084468546425

[screen.rows."halfselect_duty@ss"]
worst = 0.995954692363739
misses = 0
mean = 0.9975737454369664
sigma = 0.0008099936230513519
edge = 0.9951437645678124

[screen.rows."write_read_16x2@ss"]
worst = 418.1694502725127
misses = 0
mean = 418.5196519965936
sigma = 0.19179366338324833
read0_ns_mean = 2.7844129898992747
read0_ns_sigma = 0.39625202681681276
edge = 3.973169070349713

[violations]
hold_snm0 = -3.4101336269846594
hold_snm1 = -0.24436850090057546
read_held0 = -7.9999817493951255
read_held1 = -7.94759094733774
write_t0 = -0.9910110267382527
write_t1 = -0.9851463615395329
halfselect_held1 = -7.94759098195868
halfselect_duty = -0.1299082925021644
write_read_16x2 = -2.953531383359734

[nominal]

[nominal.tt]
write0_ns = 0.26878104161434635
write0_margin_mv = 418.9398881969555
write0_held_mv = 799.9998795640038
write1_ns = 0.6165324599382132
write1_margin_mv = 425.5955711006394
write1_held_mv = 799.7418781114213
margin_mv = 418.9398881969555
read0_ns = 1.7752037846958615
read_held0_mv = 799.9998795708786
read_q0_mv = 73.3558429027591
read_held1_mv = 799.7418780228766
read_q1_mv = 799.99984252111
halfselect_qb_mv = 82.0468844322222
halfselect_duty_max = 0.9979699552059174
halfselect_held1_mv = 799.7418781111243
snm0_mv = 476.56695095513123
snm1_mv = 209.8358918906273
leak_q1_pa = 0.25765284003553823
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 8.350180606895389

[nominal.ss]
write0_ns = 0.3868477272018236
write0_margin_mv = 418.54087740973387
write0_held_mv = 799.9998852168968
write1_ns = 0.6998132161234594
write1_margin_mv = 425.24557089086346
write1_held_mv = 799.4115272445292
margin_mv = 418.54087740973387
read0_ns = 2.6872768901146458
read_held0_mv = 799.9998852257544
read_q0_mv = 72.56647919727978
read_held1_mv = 799.4115270838469
read_q1_mv = 799.9999244832004
halfselect_qb_mv = 82.4641374538746
halfselect_duty_max = 0.9977937117218971
halfselect_held1_mv = 799.4115271274151
snm0_mv = 466.5101639656514
snm1_mv = 232.63743777097324
leak_q1_pa = 0.0510180005880434
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 7.737404630360431

[nominal.ff]
write0_ns = 0.19064102555966222
write0_margin_mv = 417.3622880126955
write0_held_mv = 799.9998599547653
write1_ns = 0.5611950325962738
write1_margin_mv = 409.32598620468696
write1_held_mv = 799.7120141431691
margin_mv = 409.32598620468696
read0_ns = 1.2849094501133749
read_held0_mv = 799.9998599620981
read_q0_mv = 75.73181783647934
read_held1_mv = 799.7120139128456
read_q1_mv = 799.9996508500011
halfselect_qb_mv = 83.52424488512828
halfselect_duty_max = 0.9960453985258937
halfselect_held1_mv = 799.7120140956522
snm0_mv = 482.56489773776497
snm1_mv = 178.161893480437
leak_q1_pa = 1.35296765110815
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 4.258076712044572

[nominal.sf]
write0_ns = 0.1655604633021035
write0_margin_mv = 417.33094665368753
write0_held_mv = 799.9981749121598
write1_ns = 0.5446353158347108
write1_margin_mv = 424.60655035440584
write1_held_mv = 799.943470549591
margin_mv = 417.33094665368753
read0_ns = 1.050752150931288
read_held0_mv = 799.9981749395125
read_q0_mv = 31.870436103871413
read_held1_mv = 799.9434664065965
read_q1_mv = 799.9933578587288
halfselect_qb_mv = 81.34064498278413
halfselect_duty_max = 0.9970083963125944
halfselect_held1_mv = 799.9434704840264
snm0_mv = 403.1868658834182
snm1_mv = 180.3165839563809
leak_q1_pa = 2.2569277176309743
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.185243379232017

[nominal.fs]
write0_ns = 0.4494486630873702
write0_margin_mv = 415.1422551031671
write0_held_mv = 799.999991331354
write1_ns = 0.7426819230233548
write1_margin_mv = 395.3531383359734
write1_held_mv = 794.7590948466554
margin_mv = 395.3531383359734
read0_ns = 3.3044889705696363
read_held0_mv = 799.999991331779
read_q0_mv = 79.7946957573158
read_held1_mv = 794.759094733774
read_q1_mv = 799.9999945418379
halfselect_qb_mv = 212.49625187406312
halfselect_duty_max = 0.9248908292502165
halfselect_held1_mv = 794.759098195868
snm0_mv = 401.0133626984659
snm1_mv = 84.43685009005755
leak_q1_pa = 0.04265663343383519
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.18281483491565495

[fault_snm1_mv]
tt = 174.26103300517633
ss = 204.32595408573002
ff = 138.59854694687593
sf = 178.19220837788734
fs = 32.34599955578863
