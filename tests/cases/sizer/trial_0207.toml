# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 207
batch = 12
seed = 1
tier = 2
area_um2 = 6.008050000000001
width_nm = 5615
height_nm = 1070
deck = 3
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 185
l2 = 245
l3 = 200
l4 = 255
l5 = 195
w3 = 900
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 450.5330515860453
misses = 0
mean = 465.80964297064037
sigma = 7.562878616724332

[screen.rows."hold_snm1@ss"]
worst = 212.85105374212466
misses = 0
mean = 230.29344949065205
sigma = 8.555144794797199

[screen.rows."read_held0@ss"]
worst = 799.9998336212876
misses = 0
mean = 799.9998903845753
sigma = 2.897925305993824e-05

[screen.rows."read_held1@ss"]
worst = 798.8652603542855
misses = 0
mean = 799.3383356640176
sigma = 0.18315247100924767

[screen.rows."write_t0@ss"]
worst = 0.534690976068747
misses = 0
mean = 0.4541238612345005
sigma = 0.03864595147067427

[screen.rows."write_t1@ss"]
worst = 0.8092698313836593
misses = 0
mean = 0.7418695875486764
sigma = 0.02418616338288353

[screen.rows."halfselect_held1@ss"]
worst = 798.8652603807142
misses = 0
mean = 799.3383356924929
sigma = 0.18315247047027505

[screen.rows."halfselect_duty@ss"]
worst = 0.9938053088262677
misses = 0
mean = 0.9964396423504999
sigma = 0.0011193066974606852
edge = 0.9930817222581179

[screen.rows."write_read_16x2@ss"]
worst = 416.89519830061084
misses = 0
mean = 417.15819159734724
sigma = 0.13949957805173344
read0_ns_mean = 3.3400684443591935
read0_ns_sigma = 0.6220418944001848
edge = 5.206194127559748

[violations]
hold_snm0 = -3.436324325053584
hold_snm1 = -0.23989770547472716
read_held0 = -7.999982940121958
read_held1 = -7.946337239666646
write_t0 = -0.9888858391165172
write_t1 = -0.9838629433908301
halfselect_held1 = -7.946337270234116
halfselect_duty = -0.11398178240656809
write_read_16x2 = -2.9403025807887047

[nominal]

[nominal.tt]
write0_ns = 0.3086066901707163
write0_margin_mv = 417.9655815666948
write0_held_mv = 799.9998885918351
write1_ns = 0.6358096209849862
write1_margin_mv = 429.16080233708385
write1_held_mv = 799.7245363047018
margin_mv = 417.9655815666948
read0_ns = 1.8507530840753788
read_held0_mv = 799.999888598983
read_q0_mv = 74.89975930752973
read_held1_mv = 799.7245362034992
read_q1_mv = 799.9999120195522
halfselect_qb_mv = 82.09820806024271
halfselect_duty_max = 0.9978289185091853
halfselect_held1_mv = 799.7245362540684
snm0_mv = 473.15162507636234
snm1_mv = 210.7405079224474
leak_q1_pa = 0.2402828175798123
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 7.787569999024252

[nominal.ss]
write0_ns = 0.44601976532517185
write0_margin_mv = 417.1833736260905
write0_held_mv = 799.9998981941524
write1_ns = 0.741715016203031
write1_margin_mv = 429.31760674783794
write1_held_mv = 799.3536587533436
margin_mv = 417.1833736260905
read0_ns = 3.112995362220005
read_held0_mv = 799.9998982007371
read_q0_mv = 69.12497885140534
read_held1_mv = 799.3536584299671
read_q1_mv = 799.9999566259219
halfselect_qb_mv = 82.82451499118172
halfselect_duty_max = 0.9970023976638913
halfselect_held1_mv = 799.3536584553809
snm0_mv = 466.82771040135833
snm1_mv = 229.74391852067484
leak_q1_pa = 0.0461239537596118
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 6.99701291670372

[nominal.ff]
write0_ns = 0.22163868474196846
write0_margin_mv = 416.5004264239139
write0_held_mv = 799.9998668967671
write1_ns = 0.5762483078864165
write1_margin_mv = 409.3709933489325
write1_held_mv = 799.7184900802536
margin_mv = 409.3709933489325
read0_ns = 1.267465892622198
read_held0_mv = 799.9998669052119
read_q0_mv = 82.42904903009295
read_held1_mv = 799.7184899854043
read_q1_mv = 799.9997992784978
halfselect_qb_mv = 83.40782862760096
halfselect_duty_max = 0.9963832143694162
halfselect_held1_mv = 799.7184900945214
snm0_mv = 474.94425186193774
snm1_mv = 182.90429783191493
leak_q1_pa = 1.3116160660799165
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 4.127934486492737

[nominal.sf]
write0_ns = 0.18487237688493785
write0_margin_mv = 416.00542678393657
write0_held_mv = 799.9982939732129
write1_ns = 0.5594613288500909
write1_margin_mv = 428.7085639953539
write1_held_mv = 799.9439878319248
margin_mv = 416.00542678393657
read0_ns = 1.1296883937441038
read_held0_mv = 799.9982940121959
read_q0_mv = 39.5305502921678
read_held1_mv = 799.9439860468888
read_q1_mv = 799.9969487727817
halfselect_qb_mv = 81.31644966399593
halfselect_duty_max = 0.9978851173073053
halfselect_held1_mv = 799.9439879601367
snm0_mv = 403.6324325053584
snm1_mv = 192.5805578467149
leak_q1_pa = 2.234798773222953
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.1442283282376415

[nominal.fs]
write0_ns = 0.5557080441741409
write0_margin_mv = 413.81271888339865
write0_held_mv = 799.9999923398994
write1_ns = 0.8068528304584959
write1_margin_mv = 394.0302580788705
write1_held_mv = 794.6337239705878
margin_mv = 394.0302580788705
read0_ns = 3.8807357928693307
read_held0_mv = 799.9999923401642
read_q0_mv = 70.4609351611652
read_held1_mv = 794.6337239666647
read_q1_mv = 799.9999966758556
halfselect_qb_mv = 225.9927066450569
halfselect_duty_max = 0.9232981782406569
halfselect_held1_mv = 794.6337270234116
snm0_mv = 404.74680655705555
snm1_mv = 83.98977054747272
leak_q1_pa = 0.03838041086168796
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.16448748596950452

[fault_snm1_mv]
tt = 177.041322122932
ss = 202.78946874490404
ff = 145.68811725596103
sf = 190.39988461121945
fs = 33.25124568138099
