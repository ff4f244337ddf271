# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 269
batch = 16
seed = 1
tier = 2
area_um2 = 5.7673
width_nm = 5390
height_nm = 1070
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 255
l3 = 215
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
worst = 431.7161336252967
misses = 0
mean = 449.3908537957536
sigma = 9.112954253894811

[screen.rows."hold_snm1@ss"]
worst = 220.711111840494
misses = 0
mean = 246.90391678181288
sigma = 9.563001198618757

[screen.rows."read_held0@ss"]
worst = 799.9997087006147
misses = 0
mean = 799.9998258313705
sigma = 4.9908235434099615e-05

[screen.rows."read_held1@ss"]
worst = 799.3622606530259
misses = 0
mean = 799.5823071245851
sigma = 0.1033734645538448

[screen.rows."write_t0@ss"]
worst = 0.7846047551084308
misses = 0
mean = 0.6202452039504432
sigma = 0.07464264590287674

[screen.rows."write_t1@ss"]
worst = 0.7564128747609118
misses = 0
mean = 0.7221359871267884
sigma = 0.022244026658188993

[screen.rows."halfselect_held1@ss"]
worst = 799.3622606776494
misses = 0
mean = 799.5823071396144
sigma = 0.1033734647351593

[screen.rows."halfselect_duty@ss"]
worst = 0.9994199527427554
misses = 0
mean = 0.9999526096895958
sigma = 0.00013798858103371202
edge = 0.9995386439464946

[screen.rows."write_read_16x2@ss"]
worst = 416.01020936228855
misses = 0
mean = 416.86448699041114
sigma = 0.3947704270316864
read0_ns_mean = 5.877814589532857
read0_ns_sigma = 2.287461682694978
edge = 12.74019963761779

[violations]
hold_snm0 = -3.170362237139504
hold_snm1 = -0.44217928336235673
read_held0 = -7.999974727417788
read_held1 = -7.965792579971979
write_t0 = -0.9825597079031732
write_t1 = -0.9845229294991844
halfselect_held1 = -7.965792579999769
halfselect_duty = -0.5024510966092344
write_read_16x2 = -2.972818022152448

[nominal]

[nominal.tt]
write0_ns = 0.43042579572044914
write0_margin_mv = 418.45651103639216
write0_held_mv = 799.9998203661115
write1_ns = 0.6294976661897778
write1_margin_mv = 424.53085542567624
write1_held_mv = 799.824714593248
margin_mv = 418.45651103639216
read0_ns = 3.4670330560822578
read_held0_mv = 799.9998203712414
read_q0_mv = 49.97437874157668
read_held1_mv = 799.824714583651
read_q1_mv = 799.9999854038402
halfselect_qb_mv = 81.66504422811936
halfselect_duty_max = 0.9995981240645051
halfselect_held1_mv = 799.8247145918073
snm0_mv = 449.68481471692365
snm1_mv = 230.7189070358907
leak_q1_pa = 0.027006654048453944
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 0.8752522628982271

[nominal.ss]
write0_ns = 0.603254658419436
write0_margin_mv = 416.86984820511395
write0_held_mv = 799.9998165100869
write1_ns = 0.7143002661352682
write1_margin_mv = 423.7084500973629
write1_held_mv = 799.6360237834328
margin_mv = 416.86984820511395
read0_ns = 4.913323831490445
read_held0_mv = 799.9998165159857
read_q0_mv = 49.062835606555225
read_held1_mv = 799.6360237046977
read_q1_mv = 799.9999769728513
halfselect_qb_mv = 81.12279027721983
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360237199353
snm0_mv = 449.51798955164475
snm1_mv = 249.4012951868239
leak_q1_pa = 0.01784384611950705
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.707093087186672

[nominal.ff]
write0_ns = 0.3246698918069235
write0_margin_mv = 418.436266788062
write0_held_mv = 799.9998099816349
write1_ns = 0.5869893049864743
write1_margin_mv = 410.44918690075394
write1_held_mv = 799.7760750229248
margin_mv = 410.44918690075394
read0_ns = 2.4633831574797114
read_held0_mv = 799.9998099864052
read_q0_mv = 50.63393777599773
read_held1_mv = 799.7760750367726
read_q1_mv = 799.9999898679955
halfselect_qb_mv = 83.29747371990511
halfselect_duty_max = 0.9983520098030567
halfselect_held1_mv = 799.7760750426335
snm0_mv = 442.4982687501242
snm1_mv = 200.020483629431
leak_q1_pa = 0.04425673133599271
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.13928462544038317

[nominal.sf]
write0_ns = 0.24581002311558287
write0_margin_mv = 418.6731916616949
write0_held_mv = 799.9974726907144
write1_ns = 0.5650090981907425
write1_margin_mv = 423.67539686917235
write1_held_mv = 799.9629744577139
margin_mv = 418.6731916616949
read0_ns = 1.6845745860407533
read_held0_mv = 799.9974727417788
read_q0_mv = 37.20261435779931
read_held1_mv = 799.9629741196866
read_q1_mv = 799.9995702395883
halfselect_qb_mv = 81.54743722924593
halfselect_duty_max = 0.9993519680574536
halfselect_held1_mv = 799.9629744149174
snm0_mv = 389.6086427291838
snm1_mv = 221.03314193342328
leak_q1_pa = 0.14902016118977246
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2763427637134282

[nominal.fs]
write0_ns = 0.8720146048413415
write0_margin_mv = 411.53866692926044
write0_held_mv = 799.999987048129
write1_ns = 0.7738535250407779
write1_margin_mv = 397.2818022152448
write1_held_mv = 796.5792581211232
margin_mv = 397.2818022152448
read0_ns = 8.150757711263708
read_held0_mv = 799.999987048356
read_q0_mv = 47.190158807893795
read_held1_mv = 796.5792579971979
read_q1_mv = 799.9999990398977
halfselect_qb_mv = 112.31394508670529
halfselect_duty_max = 0.9621451096609235
halfselect_held1_mv = 796.5792579999769
snm0_mv = 377.0362237139504
snm1_mv = 104.21792833623567
leak_q1_pa = 0.014384776969271472
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.06164933467841843

[fault_snm1_mv]
tt = 153.94682250295722
ss = 192.06804169770317
ff = 109.35812377395365
sf = 210.60989244599264
fs = 14.691611134209534
