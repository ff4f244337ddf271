# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 1
batch = 0
seed = 1
tier = 2
area_um2 = 4.9686
width_nm = 5070
height_nm = 980
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 550
l1 = 150
l2 = 150
l3 = 180
l4 = 150
l5 = 220
w3 = 420
w5 = 1100

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 393.31164639315233
misses = 0
mean = 416.86685983093895
sigma = 13.638885617150269

[screen.rows."hold_snm1@ss"]
worst = 227.9469151956063
misses = 0
mean = 260.6269480157624
sigma = 12.37358814964433

[screen.rows."read_held0@ss"]
worst = 799.9995134156815
misses = 0
mean = 799.9997561074522
sigma = 8.894181341312355e-05

[screen.rows."read_held1@ss"]
worst = 798.318315649445
misses = 0
mean = 799.0280866637958
sigma = 0.3280003255651195

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 17.272084202381897
sigma = 36.88167657145013

[screen.rows."write_t1@ss"]
worst = 0.9220238969768957
misses = 0
mean = 0.8206295071559649
sigma = 0.05942881387253641

[screen.rows."halfselect_held1@ss"]
worst = 798.3183156725136
misses = 0
mean = 799.0280866767747
sigma = 0.3280003254633842

[screen.rows."halfselect_duty@ss"]
worst = 0.9967462038621306
misses = 0
mean = 0.9984398851714408
sigma = 0.000719308848718944
edge = 0.9962819586252839

[screen.rows."write_read_16x2@ss"]
worst = -255.71377935390706
misses = 4
mean = 302.8523216499588
sigma = 208.1841890393485

[violations]
hold_snm0 = -2.607170474075227
hold_snm1 = -0.8152050071545023
read_held0 = -7.9998796725713195
read_held1 = -7.9691425109741365
write_t0 = -0.9581465083643621
write_t1 = -0.9819367845907462
halfselect_held1 = -7.969142510984431
halfselect_duty = -0.7680392329990859
write_read_16x2 = -2.0591979165906986

[nominal]

[nominal.tt]
write0_ns = 0.5532644257159038
write0_margin_mv = 414.97927436097694
write0_held_mv = 799.9994669604708
write1_ns = 0.6317447876408551
write1_margin_mv = 426.44940788062337
write1_held_mv = 799.8045589596793
margin_mv = 414.97927436097694
read0_ns = 5.2042423971604705
read_held0_mv = 799.9994669837861
read_q0_mv = 57.88628516851652
read_held1_mv = 799.8045589487929
read_q1_mv = 799.9999880525378
halfselect_qb_mv = 107.65131132235622
halfselect_duty_max = 0.9994909381493926
halfselect_held1_mv = 799.8045589591812
snm0_mv = 405.2771053350138
snm1_mv = 265.24334843498764
leak_q1_pa = 0.03493494556139343
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.1323058109133846

[nominal.ss]
write0_ns = 0.9641880831492244
write0_margin_mv = 413.2846008446679
write0_held_mv = 799.999739545465
write1_ns = 0.8022018458184874
write1_margin_mv = 426.0913935350799
write1_held_mv = 799.2059914374333
margin_mv = 413.2846008446679
read0_ns = 14.505874831231395
read_held0_mv = 799.9997395564543
read_q0_mv = 50.093869916886966
read_held1_mv = 799.2059911560011
read_q1_mv = 799.9999901736008
halfselect_qb_mv = 103.65208538126676
halfselect_duty_max = 0.9985148506239057
halfselect_held1_mv = 799.2059911635961
snm0_mv = 417.09415288491346
snm1_mv = 265.078810415729
leak_q1_pa = 0.012337136520712555
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 1.8710844364054922

[nominal.ff]
write0_ns = 0.3726741006993972
write0_margin_mv = 414.6402321113965
write0_held_mv = 799.9984568868554
write1_ns = 0.549155365797688
write1_margin_mv = 409.22375030215454
write1_held_mv = 799.8597147761194
margin_mv = 409.22375030215454
read0_ns = 3.3725473757107665
read_held0_mv = 799.9984569817843
read_q0_mv = 75.48892414077507
read_held1_mv = 799.8597147723584
read_q1_mv = 799.9999897332633
halfselect_qb_mv = 116.62932528438266
halfselect_duty_max = 0.9997396189719439
halfselect_held1_mv = 799.8597147821075
snm0_mv = 381.2238088107079
snm1_mv = 266.716440124662
leak_q1_pa = 0.07405946515770534
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.23308087494642823

[nominal.sf]
write0_ns = 0.237885049862669
write0_margin_mv = 414.8993210569416
write0_held_mv = 799.9879667543639
write1_ns = 0.5317551083520726
write1_margin_mv = 425.86423243920433
write1_held_mv = 799.9707822808448
margin_mv = 414.8993210569416
read0_ns = 2.7206158226078543
read_held0_mv = 799.9879672571319
read_q0_mv = 47.13869321313269
read_held1_mv = 799.9707820240291
read_q1_mv = 799.9992693959366
halfselect_qb_mv = 107.86001064741843
halfselect_duty_max = 0.9983247052878141
halfselect_held1_mv = 799.9707827994564
snm0_mv = 324.2816555113487
snm1_mv = 226.7639913707073
leak_q1_pa = 0.3388914582985736
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.6284429714686446

[nominal.fs]
write0_ns = 2.0926745817818926
write0_margin_mv = 305.91979165906986
write0_held_mv = 799.9999731279632
write1_ns = 0.9031607704626907
write1_margin_mv = 395.1453665752511
write1_held_mv = 796.9142510995113
margin_mv = 305.91979165906986
read0_ns = 25.748710855871195
read_held0_mv = 799.99997312853
read_q0_mv = 51.76711620219802
read_held1_mv = 796.9142510974136
read_q1_mv = 799.9999994854586
halfselect_qb_mv = 120.4454732510289
halfselect_duty_max = 0.9887039232999086
halfselect_held1_mv = 796.9142510984432
snm0_mv = 320.7170474075227
snm1_mv = 141.52050071545023
leak_q1_pa = 0.009787960372764637
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.041948404364068916

[fault_snm1_mv]
tt = 148.1993004226985
ss = 138.34074930664454
ff = 117.80766228964556
sf = 215.25560836061297
fs = 5.066930943457408e-07
