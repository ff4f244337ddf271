# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 198
batch = 12
seed = 1
tier = 2
area_um2 = 6.4917500000000015
width_nm = 5645
height_nm = 1150
deck = 1
place = 1
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 330
l4 = 190
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.2035981103621
misses = 0
mean = 468.71850966191903
sigma = 10.227912664237074

[screen.rows."hold_snm1@ss"]
worst = 195.58473548438957
misses = 0
mean = 217.805778759037
sigma = 9.343823141030112

[screen.rows."read_held0@ss"]
worst = 799.9996642176473
misses = 0
mean = 799.9998124757063
sigma = 5.9066520646497134e-05

[screen.rows."read_held1@ss"]
worst = 799.0727444940997
misses = 0
mean = 799.4224647534874
sigma = 0.16285027271632704

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.725437798169477
sigma = 19.867584229606752

[screen.rows."write_t1@ss"]
worst = 0.8470679851383238
misses = 0
mean = 0.7718180728288028
sigma = 0.037822011562354735

[screen.rows."halfselect_held1@ss"]
worst = 799.0727446498466
misses = 0
mean = 799.4224648479762
sigma = 0.16285027137334587

[screen.rows."halfselect_duty@ss"]
worst = 0.9948472576215863
misses = 0
mean = 0.9975712682741383
sigma = 0.0008711308423144968
edge = 0.9949578757471949

[screen.rows."write_read_16x2@ss"]
worst = 92.55071050460145
misses = 1
mean = 401.5410439064765
sigma = 66.63328695225552

[violations]
hold_snm0 = -3.1278387410457937
hold_snm1 = -0.4524348784505659
read_held0 = -7.999956687475299
read_held1 = -7.963920049532636
write_t0 = -0.9814825859195527
write_t1 = -0.9826320064846615
halfselect_held1 = -7.963920049762238
halfselect_duty = -0.49547211913764433
write_read_16x2 = -2.9721622736355173

[nominal]

[nominal.tt]
write0_ns = 0.46743324576770817
write0_margin_mv = 418.84584775171385
write0_held_mv = 799.9997396209493
write1_ns = 0.6431772724658771
write1_margin_mv = 426.31131761802845
write1_held_mv = 799.8135723950919
margin_mv = 418.84584775171385
read0_ns = 3.570621496668352
read_held0_mv = 799.9997396289268
read_q0_mv = 52.544804536138464
read_held1_mv = 799.8135719750325
read_q1_mv = 799.9999371046106
halfselect_qb_mv = 91.93004212517201
halfselect_duty_max = 0.9983543260022998
halfselect_held1_mv = 799.8135720285885
snm0_mv = 478.6704639368168
snm1_mv = 214.1963728245007
leak_q1_pa = 0.0352808060544163
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.143515785330747

[nominal.ss]
write0_ns = 0.6441265678136823
write0_margin_mv = 417.1905333676038
write0_held_mv = 799.9998012208281
write1_ns = 0.755052898876329
write1_margin_mv = 425.6040846572441
write1_held_mv = 799.5085856959404
margin_mv = 417.1905333676038
read0_ns = 6.00942772031884
read_held0_mv = 799.9998012286933
read_q0_mv = 51.59505331510012
read_held1_mv = 799.5085844127652
read_q1_mv = 799.9999090986474
halfselect_qb_mv = 89.69632768361589
halfselect_duty_max = 0.9977827044203877
halfselect_held1_mv = 799.5085844869063
snm0_mv = 467.2515857439363
snm1_mv = 219.77797954640806
leak_q1_pa = 0.022561163007250862
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.4216324651407524

[nominal.ff]
write0_ns = 0.3477836697788437
write0_margin_mv = 418.8476451584688
write0_held_mv = 799.9996379868918
write1_ns = 0.5939406273479619
write1_margin_mv = 411.12440555265596
write1_held_mv = 799.8020076007009
margin_mv = 411.12440555265596
read0_ns = 2.514092442860715
read_held0_mv = 799.9996379971933
read_q0_mv = 53.299625470364774
read_held1_mv = 799.8020074771705
read_q1_mv = 799.9999513745012
halfselect_qb_mv = 95.94515836026035
halfselect_duty_max = 0.9979533012956381
halfselect_held1_mv = 799.8020075240986
snm0_mv = 487.50147668264765
snm1_mv = 200.21921856231012
leak_q1_pa = 0.05920004070292251
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.18631402770360994

[nominal.sf]
write0_ns = 0.26307192371675114
write0_margin_mv = 418.8528673849333
write0_held_mv = 799.9956686259931
write1_ns = 0.569698368330819
write1_margin_mv = 425.44230364718885
write1_held_mv = 799.9644481526261
margin_mv = 418.8528673849333
read0_ns = 2.2397452248175256
read_held0_mv = 799.9956687475299
read_q0_mv = 42.70734167782433
read_held1_mv = 799.9644470060143
read_q1_mv = 799.9983821870143
halfselect_qb_mv = 91.99409970891288
halfselect_duty_max = 0.9960290621966124
halfselect_held1_mv = 799.9644487556817
snm0_mv = 372.78387410457935
snm1_mv = 182.62377399981148
leak_q1_pa = 0.2146928468338416
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.398126013564728

[nominal.fs]
write0_ns = 0.9258707040223637
write0_margin_mv = 411.9842668250037
write0_held_mv = 799.9999842999916
write1_ns = 0.8683996757669235
write1_margin_mv = 397.21622736355175
write1_held_mv = 796.39200194379
margin_mv = 397.21622736355175
read0_ns = 8.50733516761845
read_held0_mv = 799.999984300304
read_q0_mv = 50.00865933775289
read_held1_mv = 796.3920049532636
read_q1_mv = 799.9999960014901
halfselect_qb_mv = 118.82980352130654
halfselect_duty_max = 0.9614472119137645
halfselect_held1_mv = 796.3920049762238
snm0_mv = 452.25418846288517
snm1_mv = 105.24348784505659
leak_q1_pa = 0.014353102040232102
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.0615132985149527

[fault_snm1_mv]
tt = 129.16027798142625
ss = 162.548240658534
ff = 87.87766194570234
sf = 174.94480678146974
fs = 3.2881936082165225e-07
