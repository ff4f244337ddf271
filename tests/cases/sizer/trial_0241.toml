# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 241
batch = 15
seed = 1
tier = 2
area_um2 = 6.152500000000001
width_nm = 5750
height_nm = 1070
deck = 0
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 225
l4 = 255
l5 = 195
w3 = 790
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.54560646671837
misses = 0
mean = 456.6258896467205
sigma = 8.60533756471348

[screen.rows."hold_snm1@ss"]
worst = 215.8107094677738
misses = 0
mean = 239.92097874399659
sigma = 8.961471917106888

[screen.rows."read_held0@ss"]
worst = 799.9997097349302
misses = 0
mean = 799.999826457068
sigma = 4.9636819933984184e-05

[screen.rows."read_held1@ss"]
worst = 799.3598241759087
misses = 0
mean = 799.5804890195769
sigma = 0.10380297085081061

[screen.rows."write_t0@ss"]
worst = 0.8499129157112204
misses = 0
mean = 0.6654024265984113
sigma = 0.08446437367346415

[screen.rows."write_t1@ss"]
worst = 0.7826869202582856
misses = 0
mean = 0.740764919328282
sigma = 0.021723313324798914

[screen.rows."halfselect_held1@ss"]
worst = 799.3598242023305
misses = 0
mean = 799.5804890360259
sigma = 0.10380297049521077

[screen.rows."halfselect_duty@ss"]
worst = 0.9976703552529216
misses = 0
mean = 0.9992846029732997
sigma = 0.0005456519691746574
edge = 0.9976476470657757

[screen.rows."write_read_16x2@ss"]
worst = 415.732694982239
misses = 0
mean = 417.71304421393546
sigma = 0.5626434173328662
read0_ns_mean = 7.072958601088486
read0_ns_sigma = 3.9378090724820685
edge = 18.88638581853469

[violations]
hold_snm0 = -3.2973976601421424
hold_snm1 = -0.43952367983659796
read_held0 = -7.999974891080027
read_held1 = -7.966290363622683
write_t0 = -0.9814765840106425
write_t1 = -0.9836667834658428
halfselect_held1 = -7.966290363657234
halfselect_duty = -0.49223109795153097
write_read_16x2 = -2.969372856145411

[nominal]

[nominal.tt]
write0_ns = 0.4682668144862614
write0_margin_mv = 419.54756198479816
write0_held_mv = 799.9998209864876
write1_ns = 0.639445509882421
write1_margin_mv = 426.70050383686066
write1_held_mv = 799.8244184191502
margin_mv = 419.54756198479816
read0_ns = 3.5212391913365764
read_held0_mv = 799.9998209917264
read_q0_mv = 50.457994524177465
read_held1_mv = 799.8244184139811
read_q1_mv = 799.9999858406063
halfselect_qb_mv = 81.67017900215824
halfselect_duty_max = 0.999330117367208
halfselect_held1_mv = 799.8244184220855
snm0_mv = 460.3489083901992
snm1_mv = 227.54207979532396
leak_q1_pa = 0.027008648095978693
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 0.875313811865595

[nominal.ss]
write0_ns = 0.6451962539110916
write0_margin_mv = 417.8188352320197
write0_held_mv = 799.9998171301962
write1_ns = 0.7343798895893059
write1_margin_mv = 426.02436755393614
write1_held_mv = 799.6344261065274
margin_mv = 417.8188352320197
read0_ns = 5.3921714548893505
read_held0_mv = 799.9998171366083
read_q0_mv = 49.613554911594086
read_held1_mv = 799.6344259749106
read_q1_mv = 799.9999764000642
halfselect_qb_mv = 81.20170198376923
halfselect_duty_max = 0.9993313271552324
halfselect_held1_mv = 799.6344259882483
snm0_mv = 456.3179728986485
snm1_mv = 242.13844648152173
leak_q1_pa = 0.017849437206063357
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.7077631578947368

[nominal.ff]
write0_ns = 0.35121117017857806
write0_margin_mv = 419.6480932000816
write0_held_mv = 799.9998108070499
write1_ns = 0.5942370555742684
write1_margin_mv = 410.9528270719225
write1_held_mv = 799.7770284464887
margin_mv = 410.9528270719225
read0_ns = 2.494478970723833
read_held0_mv = 799.9998108119009
read_q0_mv = 51.11988944364326
read_held1_mv = 799.7770284333292
read_q1_mv = 799.9999903622537
halfselect_qb_mv = 83.29841565879212
halfselect_duty_max = 0.9981812164187431
halfselect_held1_mv = 799.7770284394364
snm0_mv = 455.52025682987124
snm1_mv = 199.2963293049854
leak_q1_pa = 0.04422352241351124
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.1391808228077886

[nominal.sf]
write0_ns = 0.26427334034860195
write0_margin_mv = 419.66137885771724
write0_held_mv = 799.9974890453917
write1_ns = 0.5736534219776388
write1_margin_mv = 426.0487275480872
write1_held_mv = 799.962890891179
margin_mv = 419.66137885771724
read0_ns = 1.981665129690711
read_held0_mv = 799.9974891080027
read_q0_mv = 41.315199161390396
read_held1_mv = 799.9628906482109
read_q1_mv = 799.99966201987
halfselect_qb_mv = 81.55345651164339
halfselect_duty_max = 0.9992097914218903
halfselect_held1_mv = 799.9628908992692
snm0_mv = 389.73976601421424
snm1_mv = 217.11830653309318
leak_q1_pa = 0.14902705805508454
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27635694231884317

[nominal.fs]
write0_ns = 0.9261707994678758
write0_margin_mv = 412.77739257276755
write0_held_mv = 799.9999871917016
write1_ns = 0.8166608267078601
write1_margin_mv = 396.9372856145411
write1_held_mv = 796.6290365291613
margin_mv = 396.9372856145411
read0_ns = 8.220306514983918
read_held0_mv = 799.9999871918932
read_q0_mv = 47.950258353155924
read_held1_mv = 796.6290363622683
read_q1_mv = 799.9999989752836
halfselect_qb_mv = 111.5002333177789
halfselect_duty_max = 0.9611231097951531
halfselect_held1_mv = 796.6290363657234
snm0_mv = 402.16122592992826
snm1_mv = 103.9523679836598
leak_q1_pa = 0.014245747963897734
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06105343653782666

[fault_snm1_mv]
tt = 153.42889564620017
ss = 189.87613289875506
ff = 109.34189522285995
sf = 207.26477747218746
fs = 14.1852996355745
