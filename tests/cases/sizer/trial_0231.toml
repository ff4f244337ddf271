# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 231
batch = 14
seed = 1
tier = 1
area_um2 = 5.2416
width_nm = 5040
height_nm = 1040
deck = 1
place = 3
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 660
l1 = 185
l2 = 260
l3 = 220
l4 = 190
l5 = 200
w3 = 810
w5 = 460

[violations]
hold_snm0 = -2.9492810261345532
hold_snm1 = -0.1028574942341018
read_held0 = -7.999911842858803
read_held1 = -7.922434432060339
write_t0 = -0.9842025434713806
write_t1 = -0.9837973507321849
halfselect_held1 = 7.999999803197579
halfselect_duty = 0.20904739671945616
write_read_16x2 = -2.7465044138877848

[nominal]

[nominal.tt]
write0_ns = 0.40491071238513143
write0_margin_mv = 418.05253576469903
write0_held_mv = 799.9996210122115
write1_ns = 0.6261222916338767
write1_margin_mv = 423.71801743743333
write1_held_mv = 799.8351916003196
margin_mv = 418.05253576469903
read0_ns = 3.3346585250993286
read_held0_mv = 799.9996210234849
read_q0_mv = 53.423753000526816
read_held1_mv = 799.8351916186673
read_q1_mv = 799.9999799965661
halfselect_qb_mv = 91.68166891587951
halfselect_duty_max = 0.9997497806325555
halfselect_held1_mv = 799.8351916339867
snm0_mv = 459.436374337403
snm1_mv = 226.48149273966777
leak_q1_pa = 0.03954562372010528
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 1.2816112551739647

[nominal.ss]
write0_ns = 0.5728445141080787
write0_margin_mv = 374.65044138877846
write0_held_mv = 799.9996974186756
write1_ns = 0.7060796554233804
write1_margin_mv = 422.95361446014067
write1_held_mv = 799.5849107357218
margin_mv = 374.65044138877846
read0_ns = 25.91356019370923
read_held0_mv = 799.9996974284836
read_q0_mv = 52.17105985282109
read_held1_mv = 799.5849109013882
read_q1_mv = 799.9999674743926
halfselect_qb_mv = 88.6133267799467
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5849109246054
snm0_mv = 458.8927543815168
snm1_mv = 238.8836036713362
leak_q1_pa = 0.024832132877739
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.7661103346213927

[nominal.ff]
write0_ns = 0.28521620081917476
write0_margin_mv = 417.8357733687778
write0_held_mv = 799.9995012425481
write1_ns = 0.5809157114664742
write1_margin_mv = 409.7187815675416
write1_held_mv = 799.7797237131201
margin_mv = 409.7187815675416
read0_ns = 2.3334986529242627
read_held0_mv = 799.999501254732
read_q0_mv = 54.25661434900071
read_held1_mv = 799.7797237027393
read_q1_mv = 799.9999858276353
halfselect_qb_mv = 96.1822888660143
halfselect_duty_max = 0.9982929462566972
halfselect_held1_mv = 799.7797237142337
snm0_mv = 453.4523065129411
snm1_mv = 200.08812867198077
leak_q1_pa = 0.06828305282313707
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.21490003122158283

[nominal.sf]
write0_ns = 0.2260835854312493
write0_margin_mv = 421.86692268493397
write0_held_mv = 799.9911841243764
write1_ns = 0.5079634215349955
write1_margin_mv = 422.80345483250204
write1_held_mv = 799.9714017981548
margin_mv = 421.86692268493397
read0_ns = 14.060544184766684
read_held0_mv = 799.9911842858803
read_q0_mv = 36.36494530186756
read_held1_mv = 799.9714014532366
read_q1_mv = 799.9994782386515
halfselect_qb_mv = 91.94123647751003
halfselect_duty_max = 0.9988543139770627
halfselect_held1_mv = 799.9714019235547
snm0_mv = 354.92810261345534
snm1_mv = 215.29405321482008
leak_q1_pa = 0.2514321216506854
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.4662553498032985

[nominal.fs]
write0_ns = 0.7898728264309742
write0_margin_mv = 410.8095909281657
write0_held_mv = 799.9999803197321
write1_ns = 0.8101324633907581
write1_margin_mv = 396.79282729259756
write1_held_mv = 792.2434433424363
margin_mv = 396.79282729259756
read0_ns = 7.961611677483447
read_held0_mv = 799.9999803200566
read_q0_mv = 51.03719798200168
read_held1_mv = 792.2434432060338
read_q1_mv = 799.9999986312924
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8909952603280544
halfselect_held1_mv = -799.9999803197579
snm0_mv = 401.5722352935531
snm1_mv = 70.28574942341018
leak_q1_pa = 0.023375398838787476
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.10018065974261563

[fault_snm1_mv]
tt = 133.30885010673427
ss = 177.18084210969187
ff = 82.69627050136933
sf = 207.1511986473767
fs = 4.041859184632927e-07
