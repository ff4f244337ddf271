# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 103
batch = 6
seed = 1
tier = 2
area_um2 = 6.199350000000001
width_nm = 5585
height_nm = 1110
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 650
l1 = 185
l2 = 260
l3 = 285
l4 = 190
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
worst = 450.3827504209234
misses = 0
mean = 470.843882890429
sigma = 9.689574867009885

[screen.rows."hold_snm1@ss"]
worst = 194.49796322659606
misses = 0
mean = 218.86446243864452
sigma = 9.567118289138843

[screen.rows."read_held0@ss"]
worst = 799.9997060929867
misses = 0
mean = 799.9998377837317
sigma = 5.173135261193243e-05

[screen.rows."read_held1@ss"]
worst = 798.9960135251889
misses = 0
mean = 799.3820631784916
sigma = 0.17820511568322558

[screen.rows."write_t0@ss"]
worst = 0.8469285137242348
misses = 0
mean = 0.6570661310037819
sigma = 0.08633676510231623

[screen.rows."write_t1@ss"]
worst = 0.8478922149458441
misses = 0
mean = 0.7732845794022397
sigma = 0.03718689249178161

[screen.rows."halfselect_held1@ss"]
worst = 798.9960136582396
misses = 0
mean = 799.3820632575491
sigma = 0.17820511329995756

[screen.rows."halfselect_duty@ss"]
worst = 0.9950718684121966
misses = 0
mean = 0.9977525637562698
sigma = 0.000936976083502853
edge = 0.9949416355057612

[screen.rows."write_read_16x2@ss"]
worst = 416.49470663810706
misses = 0
mean = 417.3340000706854
sigma = 0.3889453180440405
read0_ns_mean = 6.850651622285595
read0_ns_sigma = 3.4992166841976347
edge = 17.3483016748785

[violations]
hold_snm0 = -3.2020010600875044
hold_snm1 = -0.3544880454703808
read_held0 = -7.999961701293573
read_held1 = -7.95616962527163
write_t0 = -0.981794620120281
write_t1 = -0.9826587542753171
halfselect_held1 = -7.9561696257827235
halfselect_duty = -0.38193573890626387
write_read_16x2 = -2.9667430920799855

[nominal]

[nominal.tt]
write0_ns = 0.4583922967460925
write0_margin_mv = 419.0103453169969
write0_held_mv = 799.9997718006143
write1_ns = 0.6420183228981671
write1_margin_mv = 426.7758820260711
write1_held_mv = 799.799781487869
margin_mv = 419.0103453169969
read0_ns = 3.4849688763242312
read_held0_mv = 799.9997718083555
read_q0_mv = 54.129856439216525
read_held1_mv = 799.7997813209889
read_q1_mv = 799.99994953448
halfselect_qb_mv = 92.04390816975874
halfselect_duty_max = 0.9984816471114755
halfselect_held1_mv = 799.7997813646726
snm0_mv = 478.05246812525996
snm1_mv = 213.63323672851854
leak_q1_pa = 0.04258182348393369
peer_leak_pa = 0.03085606856828571
leak_ratio_q1 = 1.3800145468855962

[nominal.ss]
write0_ns = 0.6331930959936312
write0_margin_mv = 417.3422683640532
write0_held_mv = 799.9998278351388
write1_ns = 0.7540986335194759
write1_margin_mv = 426.1771641017925
write1_held_mv = 799.4765778242015
margin_mv = 417.3422683640532
read0_ns = 5.342564550076446
read_held0_mv = 799.9998278419002
read_q0_mv = 53.148640360337346
read_held1_mv = 799.4765778450785
read_q1_mv = 799.9999241253141
halfselect_qb_mv = 89.87934378535645
halfselect_duty_max = 0.9980628490447998
halfselect_held1_mv = 799.4765779113003
snm0_mv = 469.81317092142257
snm1_mv = 221.22100405323152
leak_q1_pa = 0.026778492617784977
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.061300665954123

[nominal.ff]
write0_ns = 0.34046063774976787
write0_margin_mv = 418.96692718643305
write0_held_mv = 799.9996786089508
write1_ns = 0.5924508253014551
write1_margin_mv = 410.80953432322264
write1_held_mv = 799.7824123787846
margin_mv = 410.80953432322264
read0_ns = 2.454638863312283
read_held0_mv = 799.9996786183242
read_q0_mv = 54.92483788028094
read_held1_mv = 799.7824123083507
read_q1_mv = 799.999962150484
halfselect_qb_mv = 96.19313035116026
halfselect_duty_max = 0.9977399911731482
halfselect_held1_mv = 799.7824123426523
snm0_mv = 482.27172134222246
snm1_mv = 196.01467260659246
leak_q1_pa = 0.07303326210986419
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.2298499410046347

[nominal.sf]
write0_ns = 0.25926458485867165
write0_margin_mv = 418.9162557948788
write0_held_mv = 799.9961700232374
write1_ns = 0.5679305632920943
write1_margin_mv = 426.0270091313597
write1_held_mv = 799.9634639265728
margin_mv = 418.9162557948788
read0_ns = 1.8531820903027239
read_held0_mv = 799.9961701293573
read_q0_mv = 43.691662512324704
read_held1_mv = 799.9634633760546
read_q1_mv = 799.9986301284578
halfselect_qb_mv = 92.01937274735502
halfselect_duty_max = 0.9968101596459746
halfselect_held1_mv = 799.9634647858416
snm0_mv = 380.2001060087504
snm1_mv = 188.9802076800635
leak_q1_pa = 0.27355309857590715
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5072790060469392

[nominal.fs]
write0_ns = 0.9102689939859534
write0_margin_mv = 411.98572979726583
write0_held_mv = 799.9999862700214
write1_ns = 0.8670622862341446
write1_margin_mv = 396.67430920799853
write1_held_mv = 795.6169624160979
margin_mv = 396.67430920799853
read0_ns = 8.446870666360354
read_held0_mv = 799.9999862702681
read_q0_mv = 51.642704780866076
read_held1_mv = 795.616962527163
read_q1_mv = 799.9999969986059
halfselect_qb_mv = 136.5097451274364
halfselect_duty_max = 0.9500935738906264
halfselect_held1_mv = 795.6169625782724
snm0_mv = 437.5453143355387
snm1_mv = 95.44880454703808
leak_q1_pa = 0.016572030206440935
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07102325529526345

[fault_snm1_mv]
tt = 130.0806311662111
ss = 165.77893499350625
ff = 87.19728571832452
sf = 181.01551153373197
fs = 3.8223076608115695e-07
