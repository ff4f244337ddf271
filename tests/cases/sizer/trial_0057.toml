# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 57
batch = 3
seed = 1
tier = 1
area_um2 = 6.26685
width_nm = 5095
height_nm = 1230
deck = 2
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 310
l2 = 325
l3 = 295
l4 = 335
l5 = 210
w3 = 645
w5 = 520

[violations]
hold_snm0 = -2.8999898379782763
hold_snm1 = -0.6136182019328124
read_held0 = -7.999914049663599
read_held1 = -7.978870804860576
write_t0 = 0.96
write_t1 = -0.9847089810557463
halfselect_held1 = -7.9788708049418275
halfselect_duty = -0.6694386125952001
write_read_16x2 = 1.580666110374991

[nominal]

[nominal.tt]
write0_ns = 0.40044544101451685
write0_margin_mv = 419.4834045640764
write0_held_mv = 799.9994410348481
write1_ns = 0.6389181742406009
write1_margin_mv = 421.3285772293162
write1_held_mv = 799.9166036903509
margin_mv = 419.4834045640764
read0_ns = 3.7765276922979325
read_held0_mv = 799.9994410528348
read_q0_mv = 54.08884799200284
read_held1_mv = 799.9166035729676
read_q1_mv = 799.9998963055375
halfselect_qb_mv = 77.79405421237624
halfselect_duty_max = 0.9999581659212708
halfselect_held1_mv = 799.916603631103
snm0_mv = 471.2709371760721
snm1_mv = 231.19878313845223
leak_q1_pa = 0.07367716985700518
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.3879118287079244

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -58.06661103749911
write0_held_mv = 799.9994117485745
write1_ns = 0.6639533776406523
write1_margin_mv = 420.2992120081934
write1_held_mv = 799.8329338735759
margin_mv = -58.06661103749911
read0_ns = 42.125000000000014
read_held0_mv = 799.9994117641467
read_q0_mv = 49.11402530577597
read_held1_mv = 799.8329336587697
read_q1_mv = 799.9998674229786
halfselect_qb_mv = 77.26387756382117
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.832933735172
snm0_mv = 450.1548724929071
snm1_mv = 233.0218680054044
leak_q1_pa = 0.04058233783743592
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 6.156449941610882

[nominal.ff]
write0_ns = 0.27680441632721475
write0_margin_mv = 419.5739297832037
write0_held_mv = 799.9994466722083
write1_ns = 0.5902785728493569
write1_margin_mv = 410.40532907050107
write1_held_mv = 799.853953630464
margin_mv = 410.40532907050107
read0_ns = 2.683171925481389
read_held0_mv = 799.9994466900897
read_q0_mv = 58.773049835906896
read_held1_mv = 799.8539535394714
read_q1_mv = 799.9999137710788
halfselect_qb_mv = 78.63090984674852
halfselect_duty_max = 0.9992057606577873
halfselect_held1_mv = 799.8539535859521
snm0_mv = 484.8348486793863
snm1_mv = 218.36065172209618
leak_q1_pa = 0.13685623814763126
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.4307131657831926

[nominal.sf]
write0_ns = 0.2347348048823772
write0_margin_mv = 165.5870886985715
write0_held_mv = 799.9914047510472
write1_ns = 0.47735694478745927
write1_margin_mv = 420.0394295266959
write1_held_mv = 799.9784769700369
margin_mv = 165.5870886985715
read0_ns = 32.90486588393122
read_held0_mv = 799.9914049663599
read_q0_mv = 44.45297975455218
read_held1_mv = 799.9784753737878
read_q1_mv = 799.9983970899323
halfselect_qb_mv = 78.04776521475192
halfselect_duty_max = 0.9986172560602427
halfselect_held1_mv = 799.9784764508782
snm0_mv = 349.99898379782763
snm1_mv = 192.612629221763
leak_q1_pa = 0.27934859286871117
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5180236122177474

[nominal.fs]
write0_ns = 0.7043990097193316
write0_margin_mv = 412.634706763575
write0_held_mv = 799.9999607802512
write1_ns = 0.7645509472126832
write1_margin_mv = 398.6503485678462
write1_held_mv = 797.8870793844684
margin_mv = 398.6503485678462
read0_ns = 6.900542750131677
read_held0_mv = 799.9999607808377
read_q0_mv = 45.40512173583716
read_held1_mv = 797.8870804860576
read_q1_mv = 799.9999918339621
halfselect_qb_mv = 89.483527131783
halfselect_duty_max = 0.97884386125952
halfselect_held1_mv = 797.8870804941828
snm0_mv = 456.5090491289764
snm1_mv = 121.36182019328123
leak_q1_pa = 0.028418023143017557
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.12179198852104352

[fault_snm1_mv]
tt = 183.6276695291766
ss = 205.46223576303262
ff = 147.82773717450007
sf = 189.41961988462614
fs = 38.07833759847614
