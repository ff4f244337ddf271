# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 53
batch = 3
seed = 1
tier = 2
area_um2 = 6.265950000000001
width_nm = 5645
height_nm = 1110
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 285
l4 = 190
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 444.223086642319
misses = 0
mean = 464.91685853881825
sigma = 9.74562554461011

[screen.rows."hold_snm1@ss"]
worst = 200.69369939766986
misses = 0
mean = 223.9856544305363
sigma = 9.317393969406345

[screen.rows."read_held0@ss"]
worst = 799.9996642176105
misses = 0
mean = 799.9998124757185
sigma = 5.906651118907104e-05

[screen.rows."read_held1@ss"]
worst = 799.0727983082201
misses = 0
mean = 799.4224998044908
sigma = 0.1628502140526318

[screen.rows."write_t0@ss"]
worst = 0.8559264661111605
misses = 0
mean = 0.6661996370188442
sigma = 0.08677769138723301

[screen.rows."write_t1@ss"]
worst = 0.8413160521921696
misses = 0
mean = 0.7674830642656527
sigma = 0.036392732579618524

[screen.rows."halfselect_held1@ss"]
worst = 799.0727984105052
misses = 0
mean = 799.4224998663285
sigma = 0.16285021301323516

[screen.rows."halfselect_duty@ss"]
worst = 0.9959839349612594
misses = 0
mean = 0.9980165576174235
sigma = 0.000765802365838311
edge = 0.9957191505199086

[screen.rows."write_read_16x2@ss"]
worst = 143.24163619473512
misses = 0
mean = 405.4092189103236
sigma = 55.91833441285322
read0_ns_mean = 9.070310016253977
read0_ns_sigma = 7.455461628667177
edge = 31.436694902255507

[violations]
hold_snm0 = -3.1202679050948894
hold_snm1 = -0.46249882799611103
read_held0 = -7.999956687477004
read_held1 = -7.963920064321852
write_t0 = -0.9815239726778764
write_t1 = -0.9827394039278425
halfselect_held1 = -7.963920064451886
halfselect_duty = -0.5130474706590171
write_read_16x2 = -2.968981361747128

[nominal]

[nominal.tt]
write0_ns = 0.4663198099584793
write0_margin_mv = 419.11043114162123
write0_held_mv = 799.9997396207428
write1_ns = 0.6415767844572713
write1_margin_mv = 426.61915910592006
write1_held_mv = 799.8135939188065
margin_mv = 419.11043114162123
read0_ns = 3.5209659264390467
read_held0_mv = 799.9997396290586
read_q0_mv = 52.544804536165955
read_held1_mv = 799.8135937796839
read_q1_mv = 799.9999588948295
halfselect_qb_mv = 91.94267409237476
halfselect_duty_max = 0.9987537385895848
halfselect_held1_mv = 799.8135938123677
snm0_mv = 472.30980948642036
snm1_mv = 220.21836963208986
leak_q1_pa = 0.0352810228948508
peer_leak_pa = 0.03085606856828571
leak_ratio_q1 = 1.1434062902982112

[nominal.ss]
write0_ns = 0.6433055653957496
write0_margin_mv = 417.42919502997654
write0_held_mv = 799.9998012204715
write1_ns = 0.7521108258852962
write1_margin_mv = 425.96827489024946
write1_held_mv = 799.5086135100215
margin_mv = 417.42919502997654
read0_ns = 5.829692965738772
read_held0_mv = 799.9998012287274
read_q0_mv = 51.5950533151665
read_held1_mv = 799.5086130573231
read_q1_mv = 799.9999377258193
halfselect_qb_mv = 89.69953775038528
halfselect_duty_max = 0.998404148966074
halfselect_held1_mv = 799.5086131073845
snm0_mv = 463.7391294831286
snm1_mv = 226.12975184356807
leak_q1_pa = 0.022559428283774885
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 3.422269736842105

[nominal.ff]
write0_ns = 0.3468552601243733
write0_margin_mv = 419.1119287916387
write0_held_mv = 799.9996379864622
write1_ns = 0.5927431912596006
write1_margin_mv = 410.9358640207691
write1_held_mv = 799.8020257712778
margin_mv = 410.9358640207691
read0_ns = 2.4816257843957743
read_held0_mv = 799.9996379966628
read_q0_mv = 53.29962547067286
read_held1_mv = 799.8020257440097
read_q1_mv = 799.9999696147186
halfselect_qb_mv = 95.94515836026035
halfselect_duty_max = 0.9983157375827432
halfselect_held1_mv = 799.8020257715561
snm0_mv = 477.3373230290116
snm1_mv = 204.9215364799689
leak_q1_pa = 0.05919917334118452
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.1863114250939122

[nominal.sf]
write0_ns = 0.26266940409178474
write0_margin_mv = 419.1050727723626
write0_held_mv = 799.995668626768
write1_ns = 0.5681782570385678
write1_margin_mv = 425.86530503566456
write1_held_mv = 799.9649936464136
margin_mv = 419.1050727723626
read0_ns = 2.1700527090659705
read_held0_mv = 799.9956687477004
read_q0_mv = 42.7073416780722
read_held1_mv = 799.9649931947482
read_q1_mv = 799.9989283757975
halfselect_qb_mv = 91.98452823653804
halfselect_duty_max = 0.9971710443496704
halfselect_held1_mv = 799.9649943006507
snm0_mv = 372.02679050948893
snm1_mv = 192.29676247923044
leak_q1_pa = 0.21469393103601409
peer_leak_pa = 0.539258633407147
leak_ratio_q1 = 0.3981279440618941

[nominal.fs]
write0_ns = 0.9238013661061846
write0_margin_mv = 412.2085774495754
write0_held_mv = 799.9999842964359
write1_ns = 0.8630298036078727
write1_margin_mv = 396.8981361747128
write1_held_mv = 796.3920058951702
margin_mv = 396.8981361747128
read0_ns = 8.389182777895385
read_held0_mv = 799.9999842967317
read_q0_mv = 50.008659340676004
read_held1_mv = 796.3920064321852
read_q1_mv = 799.9999974055503
halfselect_qb_mv = 118.73135441527457
halfselect_duty_max = 0.9632047470659018
halfselect_held1_mv = 796.3920064451886
snm0_mv = 436.29919039192526
snm1_mv = 106.2498827996111
leak_q1_pa = 0.014352885199797605
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06151259785736058

[fault_snm1_mv]
tt = 130.68775056662884
ss = 164.9483927753942
ff = 89.21627661133937
sf = 183.42305656554288
fs = 3.3239085013742023e-07
