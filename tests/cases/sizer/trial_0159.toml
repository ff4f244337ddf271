# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 159
batch = 9
seed = 1
tier = 2
area_um2 = 6.3825
width_nm = 5750
height_nm = 1110
deck = 3
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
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
worst = 447.1083514137266
misses = 0
mean = 466.8563661948484
sigma = 9.00649901020263

[screen.rows."hold_snm1@ss"]
worst = 206.473969515166
misses = 0
mean = 228.40014236398008
sigma = 8.783762349848294

[screen.rows."read_held0@ss"]
worst = 799.9997097353208
misses = 0
mean = 799.9998264573654
sigma = 4.9636824444490715e-05

[screen.rows."read_held1@ss"]
worst = 799.3597823886383
misses = 0
mean = 799.5804612042352
sigma = 0.1038030507991742

[screen.rows."write_t0@ss"]
worst = 0.8529409384093167
misses = 0
mean = 0.6671318224836317
sigma = 0.08501565727777739

[screen.rows."write_t1@ss"]
worst = 0.7921766839651809
misses = 0
mean = 0.7451060439282724
sigma = 0.023020268026992863

[screen.rows."halfselect_held1@ss"]
worst = 799.359782449761
misses = 0
mean = 799.580461240707
sigma = 0.10380304978126331

[screen.rows."halfselect_duty@ss"]
worst = 0.9973372779786587
misses = 0
mean = 0.9987025745601082
sigma = 0.0005351093050356967
edge = 0.9970972466450012

[screen.rows."write_read_16x2@ss"]
worst = 391.9372815735472
misses = 0
mean = 416.4930513333942
sigma = 5.243288241397626
read0_ns_mean = 7.441059964440524
read0_ns_sigma = 4.552590980941291
edge = 21.0988329072644

[violations]
hold_snm0 = -3.311984079188434
hold_snm1 = -0.42262587410512154
read_held0 = -7.999974891081295
read_held1 = -7.966290350815526
write_t0 = -0.9815217124097814
write_t1 = -0.9834994093738808
halfselect_held1 = -7.966290350904028
halfselect_duty = -0.463637725397944
write_read_16x2 = -2.9725473425108384

[nominal]

[nominal.tt]
write0_ns = 0.47021983948781454
write0_margin_mv = 419.2796005592839
write0_held_mv = 799.9998209872751
write1_ns = 0.6413126325216894
write1_margin_mv = 426.39280793100244
write1_held_mv = 799.8244021906379
margin_mv = 419.2796005592839
read0_ns = 3.570608739797237
read_held0_mv = 799.9998209925102
read_q0_mv = 50.457994523565645
read_held1_mv = 799.8244020555791
read_q1_mv = 799.9999694980185
halfselect_qb_mv = 81.685570586195
halfselect_duty_max = 0.9988378444686532
halfselect_held1_mv = 799.8244020748513
snm0_mv = 478.68116740154915
snm1_mv = 218.44877916881603
leak_q1_pa = 0.027009099369801906
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8753653468503599

[nominal.ss]
write0_ns = 0.6469278843165291
write0_margin_mv = 417.577657842212
write0_held_mv = 799.9998171301498
write1_ns = 0.7384571016237089
write1_margin_mv = 425.66259421437024
write1_held_mv = 799.6344031632158
margin_mv = 417.577657842212
read0_ns = 5.482914044547925
read_held0_mv = 799.999817136101
read_q0_mv = 49.6135549114889
read_held1_mv = 799.6344025241077
read_q1_mv = 799.9999529628815
halfselect_qb_mv = 81.16125923546424
halfselect_duty_max = 0.9989795917645097
halfselect_held1_mv = 799.634402552954
snm0_mv = 466.1004071334262
snm1_mv = 230.24668947367857
leak_q1_pa = 0.017853475113589742
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.7083757092658924

[nominal.ff]
write0_ns = 0.35201460324191736
write0_margin_mv = 419.3723037904184
write0_held_mv = 799.9998108107609
write1_ns = 0.5955357793238107
write1_margin_mv = 411.1432122340034
write1_held_mv = 799.7770161662
margin_mv = 411.1432122340034
read0_ns = 2.527186972669057
read_held0_mv = 799.9998108156244
read_q0_mv = 51.11988944077983
read_held1_mv = 799.777016112091
read_q1_mv = 799.9999780694457
halfselect_qb_mv = 83.29534631832533
halfselect_duty_max = 0.9977689916267991
halfselect_held1_mv = 799.7770161271951
snm0_mv = 483.3921305309694
snm1_mv = 194.20174999127244
leak_q1_pa = 0.0442250388181463
peer_leak_pa = 0.3177429023018541
leak_ratio_q1 = 0.13918497784769635

[nominal.sf]
write0_ns = 0.2648645721814198
write0_margin_mv = 419.4020022863367
write0_held_mv = 799.9974890452851
write1_ns = 0.5754510571492091
write1_margin_mv = 425.6422490046278
write1_held_mv = 799.9624865902622
margin_mv = 419.4020022863367
read0_ns = 2.037531366815813
read_held0_mv = 799.9974891081295
read_q0_mv = 41.315199161673505
read_held1_mv = 799.9624861287011
read_q1_mv = 799.9992575113887
halfselect_qb_mv = 81.5485445033202
halfselect_duty_max = 0.9984426461160183
halfselect_held1_mv = 799.9624867481746
snm0_mv = 391.1984079188434
snm1_mv = 196.4493886346435
leak_q1_pa = 0.14902978986735305
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27636200821288526

[nominal.fs]
write0_ns = 0.9239143795109346
write0_margin_mv = 412.55116253415224
write0_held_mv = 799.9999872214865
write1_ns = 0.8250295313059581
write1_margin_mv = 397.25473425108385
write1_held_mv = 796.6290326303371
margin_mv = 397.25473425108385
read0_ns = 8.334708836099395
read_held0_mv = 799.9999872217516
read_q0_mv = 47.95025832855188
read_held1_mv = 796.6290350815526
read_q1_mv = 799.999997801135
halfselect_qb_mv = 111.58748462484634
halfselect_duty_max = 0.9582637725397944
halfselect_held1_mv = 796.6290350904028
snm0_mv = 434.85883177367316
snm1_mv = 102.26258741051215
leak_q1_pa = 0.01424525907541308
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.061051114349532885

[fault_snm1_mv]
tt = 150.86083251428258
ss = 185.05873279710204
ff = 107.38634145112572
sf = 189.2241144145879
fs = 12.273508378297926
