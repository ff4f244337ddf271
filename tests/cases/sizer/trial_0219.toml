# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 219
batch = 13
seed = 1
tier = 2
area_um2 = 6.265950000000001
width_nm = 5645
height_nm = 1110
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 195
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 450.69686152908594
misses = 0
mean = 470.67662943635577
sigma = 9.221440875941376

[screen.rows."hold_snm1@ss"]
worst = 201.38805177261352
misses = 0
mean = 224.05529770425687
sigma = 9.176327458000745

[screen.rows."read_held0@ss"]
worst = 799.9997334451631
misses = 0
mean = 799.999843267459
sigma = 4.592924119492298e-05

[screen.rows."read_held1@ss"]
worst = 799.2801909685111
misses = 0
mean = 799.5349626330169
sigma = 0.11914208401696554

[screen.rows."write_t0@ss"]
worst = 0.8408229400189633
misses = 0
mean = 0.653653766291549
sigma = 0.08488310491676482

[screen.rows."write_t1@ss"]
worst = 0.8024775893291007
misses = 0
mean = 0.7492836747330619
sigma = 0.02482891056960222

[screen.rows."halfselect_held1@ss"]
worst = 799.280191054564
misses = 0
mean = 799.5349626845681
sigma = 0.11914208289737031

[screen.rows."halfselect_duty@ss"]
worst = 0.9962937999516726
misses = 0
mean = 0.9981956925087919
sigma = 0.0006679172986558899
edge = 0.9961919406128242

[screen.rows."write_read_16x2@ss"]
worst = 416.58957409778714
misses = 0
mean = 417.38679985966604
sigma = 0.3930596919495139
read0_ns_mean = 6.981017584937644
read0_ns_sigma = 3.73061800196516
edge = 18.17287159083312

[violations]
hold_snm0 = -3.3410154173733724
hold_snm1 = -0.37223189744073437
read_held0 = -7.999976461634325
read_held1 = -7.962669488812926
write_t0 = -0.9819212621214345
write_t1 = -0.9834173096782797
halfselect_held1 = -7.962669488996273
halfselect_duty = -0.38523215515911535
write_read_16x2 = -2.9689803330186324

[nominal]

[nominal.tt]
write0_ns = 0.4576778965783568
write0_margin_mv = 419.1104834026024
write0_held_mv = 799.9998354445595
write1_ns = 0.6421715094216296
write1_margin_mv = 426.61917512490663
write1_held_mv = 799.809601390867
margin_mv = 419.1104834026024
read0_ns = 3.518978421589111
read_held0_mv = 799.9998354499006
read_q0_mv = 52.54473797946691
read_held1_mv = 799.8096012750135
read_q1_mv = 799.9999588860335
halfselect_qb_mv = 81.74501092844253
halfselect_duty_max = 0.9984942022711039
halfselect_held1_mv = 799.8096013028344
snm0_mv = 482.09256797407096
snm1_mv = 214.48280853376215
leak_q1_pa = 0.035337401407820046
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.1453501447808607

[nominal.ss]
write0_ns = 0.631526796180971
write0_margin_mv = 417.4293910447993
write0_held_mv = 799.9998346554983
write1_ns = 0.7410023272335451
write1_margin_mv = 425.968361053201
write1_held_mv = 799.5971643431551
margin_mv = 417.4293910447993
read0_ns = 5.382162311306473
read_held0_mv = 799.9998346613542
read_q0_mv = 51.59502207010586
read_held1_mv = 799.5971639440243
read_q1_mv = 799.9999379605124
halfselect_qb_mv = 81.48617594254944
halfselect_duty_max = 0.9984848480671644
halfselect_held1_mv = 799.5971639891515
snm0_mv = 469.92339721656697
snm1_mv = 226.04749479229915
leak_q1_pa = 0.022526685378165823
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.416459754994656

[nominal.ff]
write0_ns = 0.34230166270985585
write0_margin_mv = 419.117359544541
write0_held_mv = 799.9998231743123
write1_ns = 0.5955278758710421
write1_margin_mv = 410.9358703596242
write1_held_mv = 799.7658003394637
margin_mv = 410.9358703596242
read0_ns = 2.484047463627718
read_held0_mv = 799.9998231790934
read_q0_mv = 53.29951890953896
read_held1_mv = 799.7658002852778
read_q1_mv = 799.9999695672622
halfselect_qb_mv = 83.31877403032061
halfselect_duty_max = 0.9974385555833578
halfselect_held1_mv = 799.765800305457
snm0_mv = 486.6860180573579
snm1_mv = 190.5534523860214
leak_q1_pa = 0.059726095597012474
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18796866256295466

[nominal.sf]
write0_ns = 0.259468802797004
write0_margin_mv = 419.10172567370097
write0_held_mv = 799.9976461017764
write1_ns = 0.5755031355367066
write1_margin_mv = 425.8686381098782
write1_held_mv = 799.959760402847
margin_mv = 419.10172567370097
read0_ns = 1.9355218978843283
read_held0_mv = 799.9976461634325
read_q0_mv = 42.70620727320438
read_held1_mv = 799.9597597956
read_q1_mv = 799.9989281040563
halfselect_qb_mv = 81.51612479709736
halfselect_duty_max = 0.9981068288907409
halfselect_held1_mv = 799.9597606671473
snm0_mv = 394.10154173733724
snm1_mv = 191.7588244897615
leak_q1_pa = 0.2147303602290096
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.39819765987716327

[nominal.fs]
write0_ns = 0.9039368939282735
write0_margin_mv = 412.2088656055787
write0_held_mv = 799.9999883777862
write1_ns = 0.8291345160860146
write1_margin_mv = 396.8980333018632
write1_held_mv = 796.266951679731
margin_mv = 396.8980333018632
read0_ns = 8.395308090207308
read_held0_mv = 799.9999883780978
read_q0_mv = 50.0086560916857
read_held1_mv = 796.2669488812926
read_q1_mv = 799.999997395064
halfselect_qb_mv = 121.20472440944891
halfselect_duty_max = 0.9504232155159116
halfselect_held1_mv = 796.2669488996273
snm0_mv = 437.00420958158617
snm1_mv = 97.22318974407344
leak_q1_pa = 0.0155723958034093
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06673909164578795

[fault_snm1_mv]
tt = 155.00333847230678
ss = 187.26168847850093
ff = 112.70811904358956
sf = 186.05764464346163
fs = 15.414695180669256
