# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 151
batch = 9
seed = 1
tier = 1
area_um2 = 5.664
width_nm = 4800
height_nm = 1180
deck = 1
place = 2
refused = "tier 2 misses halfselect_duty, halfselect_held1, hold_snm1"

[point]
left_type = "nfet_01v8_lvt"
w_left = 425
l1 = 345
l2 = 270
l3 = 215
l4 = 160
l5 = 180
w3 = 775
w5 = 505

[violations]
hold_snm0 = -3.086256304653605
hold_snm1 = 0.3960365959666913
read_held0 = -7.9999202556118485
read_held1 = -7.440959021002254
write_t0 = -0.9915144621401184
write_t1 = -0.9821888705298343
halfselect_held1 = 7.999999906978939
halfselect_duty = 4.343438905715942
write_read_16x2 = -2.9558377815990076

[nominal]

[nominal.tt]
write0_ns = 0.28509321005362054
write0_margin_mv = 415.71790545647684
write0_held_mv = 799.9997620232724
write1_ns = 0.6355552102122033
write1_margin_mv = 424.3141070646064
write1_held_mv = 799.6929794355503
margin_mv = 415.71790545647684
read0_ns = 2.130340294657273
read_held0_mv = 799.9997620398145
read_q0_mv = 83.8190002444089
read_held1_mv = 799.6929792608346
read_q1_mv = 799.9998761088121
halfselect_qb_mv = 102.68940872960543
halfselect_duty_max = 0.9966996693983674
halfselect_held1_mv = 799.6929793916152
snm0_mv = 498.55181548761186
snm1_mv = 188.17693948151398
leak_q1_pa = 0.23934305058703753
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 7.756730546244176

[nominal.ss]
write0_ns = 0.41125247330005976
write0_margin_mv = 414.9028279837667
write0_held_mv = 799.9998607014395
write1_ns = 0.7902266875020416
write1_margin_mv = 423.9101986185886
write1_held_mv = 799.0077146733669
margin_mv = 414.9028279837667
read0_ns = 3.1983863411306004
read_held0_mv = 799.9998607093353
read_q0_mv = 69.35705308668584
read_held1_mv = 799.0077141002346
read_q1_mv = 799.9999038065508
halfselect_qb_mv = 100.68844148319822
halfselect_duty_max = 0.995260663330555
halfselect_held1_mv = 799.0077142059496
snm0_mv = 493.8657436853339
snm1_mv = 200.79683290187364
leak_q1_pa = 0.06944163126465508
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 10.534482475040708

[nominal.ff]
write0_ns = 0.18012835086996937
write0_margin_mv = 414.3985570019299
write0_held_mv = 799.9995306183603
write1_ns = 0.5523492118040139
write1_margin_mv = 409.10785349325874
write1_held_mv = 799.6409680489679
margin_mv = 409.10785349325874
read0_ns = 1.5081291967112946
read_held0_mv = 799.9995306510996
read_q0_mv = 97.98708802052447
read_held1_mv = 799.6409679811185
read_q1_mv = 799.9998115886855
halfselect_qb_mv = 108.47316613555591
halfselect_duty_max = 0.9939183657988906
halfselect_held1_mv = 799.640968192586
snm0_mv = 501.04992539517156
snm1_mv = 165.05345136858423
leak_q1_pa = 0.8955154326417691
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 2.8183465953294116

[nominal.sf]
write0_ns = 0.15830751600999093
write0_margin_mv = 414.6400179976408
write0_held_mv = 799.9920252631841
write1_ns = 0.5310589723145256
write1_margin_mv = 423.0086994335741
write1_held_mv = 799.9645779889207
margin_mv = 414.6400179976408
read0_ns = 1.469336137821827
read_held0_mv = 799.9920255611848
read_q0_mv = 52.79557199454643
read_held1_mv = 799.9645767645038
read_q1_mv = 799.9970692054843
halfselect_qb_mv = 102.1647203065135
halfselect_duty_max = 0.9937210390344262
halfselect_held1_mv = 799.9645801734945
snm0_mv = 368.62563046536053
snm1_mv = 180.6384582493626
leak_q1_pa = 1.4519069540391838
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.6924276140606818

[nominal.fs]
write0_ns = 0.4242768929940812
write0_margin_mv = 410.65729127195215
write0_held_mv = 799.9999906979032
write1_ns = 0.8905564735082834
write1_margin_mv = 395.58377815990076
write1_held_mv = 744.0958789881564
margin_mv = 395.58377815990076
read0_ns = 3.6373224443275802
read_held0_mv = 799.9999906980659
read_q0_mv = 63.40855277401027
read_held1_mv = 744.0959021002253
read_q1_mv = 799.999945103379
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.47755610942840576
halfselect_held1_mv = -799.9999906978938
snm0_mv = 450.8191027424719
snm1_mv = 20.396340403330875
leak_q1_pa = 0.22257889975563216
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.9539131792397422

[fault_snm1_mv]
tt = 37.86582257814035
ss = 9.762736777317045e-07
ff = 52.817969227696075
sf = 169.2164306475096
fs = 1.4627554428845468e-07
