# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 292
batch = 18
seed = 1
tier = 2
area_um2 = 6.137600000000001
width_nm = 5480
height_nm = 1120
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 275
l3 = 285
l4 = 255
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.71226734605153
misses = 0
mean = 457.53595615224873
sigma = 8.667227505422442

[screen.rows."hold_snm1@ss"]
worst = 216.84708385216035
misses = 0
mean = 240.46085700685293
sigma = 8.887857046357619

[screen.rows."read_held0@ss"]
worst = 799.999685761083
misses = 0
mean = 799.9998094775314
sigma = 5.3609294303824164e-05

[screen.rows."read_held1@ss"]
worst = 799.4238899301382
misses = 0
mean = 799.6185209785177
sigma = 0.09169301587607648

[screen.rows."write_t0@ss"]
worst = 0.7605456616016433
misses = 0
mean = 0.6192270980926697
sigma = 0.06487105113068292

[screen.rows."write_t1@ss"]
worst = 0.7548094392266762
misses = 0
mean = 0.7219152550287523
sigma = 0.021466043525754906

[screen.rows."halfselect_held1@ss"]
worst = 799.4238899697709
misses = 0
mean = 799.6185209989591
sigma = 0.09169301425471794

[screen.rows."halfselect_duty@ss"]
worst = 0.9997340422123671
misses = 0
mean = 0.9999782945572709
sigma = 7.355496702234364e-05
edge = 0.999757629656204

[screen.rows."write_read_16x2@ss"]
worst = 416.59726669673927
misses = 0
mean = 417.46843733722113
sigma = 0.40067752006436086
read0_ns_mean = 6.285778528210497
read0_ns_sigma = 3.2854355000924516
edge = 16.142085028487852

[violations]
hold_snm0 = -3.2860645839038
hold_snm1 = -0.45551201631929006
read_held0 = -7.999973069624814
read_held1 = -7.967833055508668
write_t0 = -0.9833614625728525
write_t1 = -0.9845856211330806
halfselect_held1 = -7.967833055548448
halfselect_duty = -0.523502479255199
write_read_16x2 = -2.979303232753381

[nominal]

[nominal.tt]
write0_ns = 0.43311124885357444
write0_margin_mv = 419.0665002593679
write0_held_mv = 799.9998062058692
write1_ns = 0.6294024415837356
write1_margin_mv = 423.9579834734943
write1_held_mv = 799.8364577256775
margin_mv = 419.0665002593679
read0_ns = 3.486741837545182
read_held0_mv = 799.9998062113234
read_q0_mv = 50.08641103191069
read_held1_mv = 799.8364576830546
read_q1_mv = 799.9999782096228
halfselect_qb_mv = 81.60790580666452
halfselect_duty_max = 0.9995033517479897
halfselect_held1_mv = 799.8364576957957
snm0_mv = 466.3219350035116
snm1_mv = 226.80068125064568
leak_q1_pa = 0.02208595823770326
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.7158465098562545

[nominal.ss]
write0_ns = 0.6049398639057557
write0_margin_mv = 417.4633284781294
write0_held_mv = 799.9997995640624
write1_ns = 0.7145231800662231
write1_margin_mv = 423.02967729269056
write1_held_mv = 799.6659910669767
margin_mv = 417.4633284781294
read0_ns = 4.883877424156651
read_held0_mv = 799.9997995706443
read_q0_mv = 49.06509216331412
read_held1_mv = 799.6659907534304
read_q1_mv = 799.9999686648729
halfselect_qb_mv = 80.92870007416046
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6659907675374
snm0_mv = 457.2364158147804
snm1_mv = 242.4856253050469
leak_q1_pa = 0.015146412769839745
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.297109313338595

[nominal.ff]
write0_ns = 0.32572238696322486
write0_margin_mv = 419.1102867893904
write0_held_mv = 799.9997973261592
write1_ns = 0.5875563929760119
write1_margin_mv = 410.79724439888787
write1_held_mv = 799.7836034932711
margin_mv = 410.79724439888787
read0_ns = 2.477583096245638
read_held0_mv = 799.9997973312502
read_q0_mv = 50.74294635766177
read_held1_mv = 799.783603470206
read_q1_mv = 799.9999832966762
halfselect_qb_mv = 83.30322681595332
halfselect_duty_max = 0.9982224078848958
halfselect_held1_mv = 799.7836034812982
snm0_mv = 467.41755966853464
snm1_mv = 198.71331990956696
leak_q1_pa = 0.03508554124315166
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.11042044849659464

[nominal.sf]
write0_ns = 0.25199173652511675
write0_margin_mv = 419.3994587162388
write0_held_mv = 799.9973069108713
write1_ns = 0.566318878548671
write1_margin_mv = 423.0035504841828
write1_held_mv = 799.9650068298689
margin_mv = 419.3994587162388
read0_ns = 1.7754486235921547
read_held0_mv = 799.9973069624814
read_q0_mv = 36.08447458619835
read_held1_mv = 799.9650064214876
read_q1_mv = 799.9994731287056
halfselect_qb_mv = 81.56813780989775
halfselect_duty_max = 0.999032543040812
halfselect_held1_mv = 799.9650068064539
snm0_mv = 388.60645839038
snm1_mv = 208.56998905098916
leak_q1_pa = 0.11133422403940794
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2064590560433604

[nominal.fs]
write0_ns = 0.8319268713573766
write0_margin_mv = 412.4167670062089
write0_held_mv = 799.9999860091172
write1_ns = 0.7707189433459689
write1_margin_mv = 397.9303232753381
write1_held_mv = 796.7833044571465
margin_mv = 397.9303232753381
read0_ns = 7.929663121722086
read_held0_mv = 799.9999860093541
read_q0_mv = 48.662551436904344
read_held1_mv = 796.7833055508668
read_q1_mv = 799.9999983121271
halfselect_qb_mv = 108.2931556632345
halfselect_duty_max = 0.9642502479255199
halfselect_held1_mv = 796.7833055548448
snm0_mv = 409.4542948723832
snm1_mv = 105.551201631929
leak_q1_pa = 0.013750616619425272
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05893121796977752

[fault_snm1_mv]
tt = 147.85661754254355
ss = 185.6812708381723
ff = 102.78932223003694
sf = 198.89067308551805
fs = 9.469236687187507
